series RLC step for the step-fit cross-check
* out is taken across C in series with RZ, which gives the zero z = 1/(RZ C)
* cap is taken across C alone, a pure second-order response
* wn = 1/sqrt(L C) = 2e10 rad/s, zeta = (R1 + RZ) sqrt(C/L) / 2 = 0.5, z = 8e10 rad/s
vin in 0 pulse(0 20m 50p 0.1p 0.1p 10n 20n)
r1 in mid 15
l1 mid out 1n
rz out cap 5
c1 cap 0 2.5p
.control
set num_threads=1
tran 4p 800p 0 4p
wrdata stepfit_rlc.dat v(out) v(cap)
quit
.endc
.end
