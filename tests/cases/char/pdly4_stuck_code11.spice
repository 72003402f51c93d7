* pdly4 as an RC line whose output stays at ground at code 11
.subckt pdly4 A S0 S1 X VDD VDDQ VSS
r1 A t1 20k
c1 t1 VSS 1f
r2 t1 t2 20k
c2 t2 VSS 1f
c_s0 S0 VSS 2f
c_s1 S1 VSS 3f
r_leak VDDQ VSS 1g
bx X VSS v = (1 - u(v(S0, VSS) - 0.6)) * (1 - u(v(S1, VSS) - 0.6)) * v(A, VSS)
+ + u(v(S0, VSS) - 0.6) * (1 - u(v(S1, VSS) - 0.6)) * v(t1, VSS)
+ + (1 - u(v(S0, VSS) - 0.6)) * u(v(S1, VSS) - 0.6) * v(t2, VSS)
.ends pdly4
