phase margins of two loops, the smaller kept
* expect pm_min_deg 51.83 0.3
* A unity-gain integrator at 1 MHz with a second pole at 1 MHz has 51.83 degrees, and at 10 MHz 84.3.
VINJ in 0 DC 0 AC 1
G1 0 x1 in 0 {2*3.141592654*1e6*1p}
C1 x1 0 1p
R1 x1 0 1e9
E1 y1 0 x1 0 1
RP1 y1 out1 1k
CP1 out1 0 {1/(2*3.141592654*1meg*1k)}
G2 0 x2 in 0 {2*3.141592654*1e6*1p}
C2 x2 0 1p
R2 x2 0 1e9
E2 y2 0 x2 0 1
RP2 y2 out2 1k
CP2 out2 0 {1/(2*3.141592654*10meg*1k)}
.control
let margin_min_deg = 1000
ac dec 200 1e3 1e9
let loop_gain = v(out1) / v(in)
.include bench/measure/margin.inc
let loop_gain = v(out2) / v(in)
.include bench/measure/margin.inc
let pm_min_deg = margin_min_deg
print pm_min_deg
.endc
.end
