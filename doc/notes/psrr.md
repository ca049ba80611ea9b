# Supply rejection

The row psrr holds the least rejection of VDDA ripple at VOUT from 1 kHz to 20 MHz to 30 dB, with
VIN and VCM from references of their own, on the corner's trim code (bench/psrr.sp). A PMIC's VDDA
carries its converters' ripple near 1 MHz, where the filter passes it least well: at the locked
corners the rejection is least between 1.4 and 1.5 MHz, just above the cutoff, and rises to 65 to
82 dB at 10 kHz.

CI's run of db43d17 gives 39.5 dB at tt, 41.1 dB at ss_cold and 38.0 dB at ff_hot, with 40.2, 41.7
and 39.0 dB at 1 MHz. We also ran the bench outside CI on the tree that follows commit 32837f1,
core and bias extracted, the other blocks as schematics:

| Case | At 10 kHz | At 1 MHz | Least |
|---|---|---|---|
| fourteen crossings of `make crossings` | 52.0 to 78.5 dB | 38.4 to 41.5 dB | 37.8 dB (sf_cold_lowrc) to 41.2 dB |
| tt, VIN 200 mV below and above VCM | 80.3, 58.0 dB | 40.0, 41.0 dB | 39.3, 40.4 dB |
| ss_cold, VIN 200 mV below and above VCM | 65.9, 59.6 dB | 42.2, 43.1 dB | 39.8, 42.5 dB |
| ff_hot, VIN 200 mV below and above VCM | 77.5, 53.8 dB | 38.9, 39.3 dB | 37.9, 38.3 dB |

At the crossings and the input ends the least value lies between 1.15 and 2.1 MHz. The commands were `signoff sim bench/crossings.toml psrr --corner ...` and
`signoff sim signoff/gurbq.toml psrr --at input_offset=-0.2,0.2`. The row holds with at least
7.8 dB to spare everywhere that we read it. The rejection at 10 kHz falls with VIN above VCM,
where the OTAs' loads have less headroom, but the least value stays near the cutoff.
