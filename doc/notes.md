# kudu-lift design notes

## LVT devices at low gate drive

Drain current per micron of width (nA/um) at |Vds| = Vin, source and body tied, W = 10 um, from `benches/devices.sp` (`make devices-records`, schematic, one run per corner). The NMOS is nfet_01v8_lvt at L = 0.15 um and the PMOS is pfet_01v8_lvt at L = 0.35 um.

| Device | Vin (mV) | corner | Vgs = 0 | Vgs = Vin | Vgs = 2·Vin |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 100 | tt | 0.00082 | 0.0095 | 0.112 |
| nfet_01v8_lvt | 100 | ss_cold | 0.000035 | 0.00041 | 0.0065 |
| nfet_01v8_lvt | 100 | ff_hot | 0.036 | 0.29 | 2.35 |
| nfet_01v8_lvt | 200 | tt | 0.0010 | 0.142 | 18.2 |
| nfet_01v8_lvt | 200 | ss_cold | 0.000051 | 0.0080 | 2.01 |
| nfet_01v8_lvt | 200 | ff_hot | 0.049 | 3.14 | 170 |
| pfet_01v8_lvt | 100 | tt | 0.127 | 1.64 | 15.7 |
| pfet_01v8_lvt | 100 | ss_cold | 0.00066 | 0.0129 | 0.241 |
| pfet_01v8_lvt | 100 | ff_hot | 14.9 | 85.5 | 350 |
| pfet_01v8_lvt | 200 | tt | 0.190 | 23.2 | 634 |
| pfet_01v8_lvt | 200 | ss_cold | 0.00098 | 0.360 | 48.5 |
| pfet_01v8_lvt | 200 | ff_hot | 22.0 | 500 | 3027 |

What follows from the table:

- At 200 mV and tt the LVT PMOS carries about 160 times the current of the LVT NMOS at the same |Vgs| = Vin. An NMOS switch driven with Vgs = Vin needs hundreds of microns to pass 200 nA, so every NMOS that can take a boosted gate should get one.
- The PMOS off current at ff_hot (22 nA/um at Vgs = 0) is about equal to its on current at tt (23 nA/um at Vgs = Vin). This is F2 in numbers: a Vin-driven PMOS that is sized to conduct at ss_cold (0.36 nA/um) leaks sixty times more when it is off at ff_hot.
- The NMOS spread from ss_cold to ff_hot at Vgs = 2·Vin is 85 times at 200 mV and 360 times at 100 mV.
- A sweep of L at tt (200 mV, Vgs = Vin and 2·Vin) showed nfet_01v8_lvt at L = 0.5 um carrying about twice the current of L = 0.15 um at Vgs = 0.4 V (reverse short-channel effect), while the PMOS loses current with length (L = 0.5 um gives a fifth of L = 0.35 um at Vsg = 0.2 V).
