VERSION 5.7 ;
SITE axp_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 7.560 ;
END axp_site
END LIBRARY
