# OTA load headroom at ss, −40 C, 1.62 V

A pfet_01v8 (standard threshold) diode load needs 1.13 to 1.6 V of source-gate voltage at 2 µA, which
leaves the input pair without drain headroom at the slow, cold, low-supply corner. With a
pfet_01v8_lvt load of 0.5/2 (gm/ID about 4.4) the pair still left saturation at VCM + 210 mV, and
gm_high_ratio in the ota bench fell to 0.952 at ss_cold.

Fix: pfet_01v8_lvt loads and mirrors of 1.3/2.8. gm_high_ratio is then 1.024 at ss_cold, with
169 mV of drain margin on the pair.
