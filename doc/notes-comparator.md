# Comparator, ladder and sense RC

The calibration compares the harvester pin with one ladder tap per strobe. The ladder tap drives the comparator's inp directly, and the pin reaches inm through sense_rc, a copy of the tap's source impedance. Out is 1 when inp is above inm, that is, when Vin is below the tap.

| Subcircuit | Ports, in order |
|---|---|
| comparator | inp inm strobe out vdd vss |
| ladder | vref en sel2 sel1 sel0 tap vdd vss |
| sense_rc | in out vss |

## Comparator

The comparator is a PMOS-input StrongARM on vdd, followed by two inverters and a NAND SR latch. While strobe is low the reset devices hold p, q, x and y at vss and the tail is off. On the rising edge of strobe the resets let go first and the tail turns on one inverter later. The side with the lower gate charges its drain faster, the latch resolves in 3 to 9 ns, and the SR latch holds out until the next decision. With strobe held low the block draws only leakage.

| Device | Size (W/L, um) | Reason |
|---|---|---|
| input pair, pfet_01v8 | 16/1, nf 4 | 16 um2 gives sigma(Vt) 1.5 mV. pfet_01v8 is used because its Vt mismatch coefficient is half that of pfet_01v8_lvt |
| tail, pfet_01v8 | 1/1 | weak, so the pair stays near threshold and its gm/Id stays high |
| latch pfets, pfet_01v8_lvt, well on vdd | 4/1 | low Vt, so the latch starts while the input pair is still in saturation |
| latch nfets, nfet_01v8 | 1/0.5 | enter late, their mismatch counts about 1/60 |
| resets, nfet_01v8 | 0.42/0.15 | least injected charge |
| x and y inverters | n 0.42/0.15, p 1.5/0.15 | threshold 0.91 V (dc sweep of the inverter alone, tt), above the common rise of x and y, so that rise does not set the SR latch |
| SR latch and reset_b inverter pfets | pfet_01v8_hvt 0.84/0.15 | a 0.15 um pfet_01v8 leaks 0.3 nA/um at tt |

Input-referred sensitivities were taken with the offset bench at tt without mismatch, on a copy of the comparator (not kept in the project) with an offset source in series with the gate of one device of each pair (schematic). An input pair offset moves the trip by 1.01 mV/mV, a latch pfet by 0.06, a latch nfet by 0.015, and a reset or x/y inverter by less than 0.008.

## Ladder

The string has 60 equal res_high_po units (w 1, l 6.5, about 2.49 kOhm each, 149.5 kOhm in all) from vref to vss. The 210, 160 and 125 mV taps sit 18, 28 and 35 units below the top. An nfet_01v8 (10/0.15) at the top is the series switch. With en low the string drains to vss, so no tap and no transmission gate sees vref, whether vdd is up or not. The multiplexer is three transmission gates (nfet_01v8 and pfet_01v8, 1/0.15) with their select inverters on vdd. A 22 x 22 um cap_mim_m3_1 (about 1 pF) sits on the tap.

The string current is 2.0 uA at tt, and it flows only while en is high.

## Sense RC and the kickback

At the strobe the tail rises by about 0.5 V and pulls both gates up through Cgs. We give both inputs the same source impedance and a 1 pF kit capacitor, so that the kick is common mode and stays at tens of millivolts. A preamplifier would need a static bias current, and a lower-impedance ladder would need several times the vref current. During the 3 to 9 ns decision the kick is set by the capacitors, not by the resistors, because RC is about 38 ns. The resistor mismatch between the taps (32 to 38 kOhm) therefore matters little.

sense_rc is 15 of the ladder's resistor units in series (37.4 kOhm nominal) and the same 22 x 22 um cap_mim_m3_1, so it tracks the tap over process and temperature.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| tap Thevenin R, 125 / 160 / 210 mV (kOhm) | 37.3 / 38.2 / 32.5 | 41.6 / 42.6 / 36.3 | 32.9 / 33.7 / 28.6 |
| tap node C with the comparator on it (fF) | 1024 | 1153 | 902 |

These come from ladder_taps (a 100 nA step into the tap, R from the step and C from the time constant, schematic).

## Results

All figures are schematic.

Offset, from `signoff sim signoff/lift.toml offset --corner tt` (30 fixed-seed mismatch samples, tt_mm):

| Figure | Value | Limit or target |
|---|---|---|
| mean offset | -0.37 mV | target within +/-3 mV |
| sigma | 1.79 mV | target 3 sigma <= 9 mV |
| mean - 3 sigma, mean + 3 sigma | -5.73 mV, +4.99 mV | within +/-15 mV |
| samples, least and greatest | -3.77 mV, +2.43 mV | |
| 160 mV tap across the samples | 159.50 to 160.05 mV, sigma 0.15 mV | |

The offset is the pin voltage at the flip minus the tap voltage, both taken 2 ns before the strobe, so a positive offset means the comparator trips with Vin above the tap. Without mismatch the offset bench gives -0.20 mV at tt, -0.14 mV at ss_cold and -0.24 mV at ff_hot. A sample runs in about 18 s.

Calibration cases, from comparator_kick (Vin 142 mV compared with the 160 and 125 mV taps, 185 mV with the 160 and 210 mV taps, pin behind 5 kOhm and 200 pF and sense_rc):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| decisions, 142 mV then 185 mV | 1 0, 0 1 | 1 0, 0 1 | 1 0, 0 1 |
| common kick on inp and inm (mV) | 37 to 44 | 21 to 27 | 57 to 65 |
| differential kick at the start of regeneration (mV) | -1.6 to +1.2 | -1.4 to +1.0 | -1.9 to +1.3 |
| delay from strobe to x or y at vdd/2 (ns) | 4.9 to 5.2 | 8.5 to 9.1 | 3.2 to 3.3 |
| comparator vdd draw, strobe low (nW) | 0.13 | 0.10 | 0.37 |

The differential kick follows the decision in sign, so it is the decision's own coupling and not an error. Its effect near the trip is part of the offset figure.

Ladder, from ladder_taps:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| taps (mV) | 124.83 / 159.79 / 209.72 | 124.83 / 159.78 / 209.71 | 124.82 / 159.77 / 209.70 |
| vref current, en high (uA) | 2.00 | 1.80 | 2.27 |
| vref current, en low (pA) | 1.2 | 0.33 | 42 |
| vref current, en low and vdd at 0 V (pA) | 1.2 | 0.33 | 42 |
| ladder vdd draw, en low (nW) | 0.037 | 0.024 | 0.11 |

The taps sit 0.2 to 0.3 mV low because of the head switch and the bench's 100 Ohm reference output resistance. Adding this ladder error to the offset's mean plus 3 sigma gives about 6 mV, inside the 13.5 mV gap that is left at 142 mV.

The records are made by `make comparator-records`, which writes build/records/comparator_kick_CORNER.txt and build/records/ladder_taps_CORNER.txt for tt, ss_cold and ff_hot. In the records, a_out1 to b_out2 are given as a share of vdd.

## Design failures

- **Vref current with vdd dead.** The first ladder had its switch at the foot. With en low the string floated up to vref, and with vdd at 0 V the transmission gate pfets' drains forward-biased into their n-well, so 11 nA flowed from vref at tt. The switch was moved to the top, so the string now drains to vss, and the current is 1.2 pA.
- **Idle draw of 1 nW.** The SR latch used 0.15 um pfet_01v8, which leaks 0.3 nA/um at tt with Vgs = 0. The comparator drew 0.98 nW with strobe low. Every pfet that is off while idle is now hvt (0.13 nW).
- **False flips in the offset bench.** With the time step left to the step control (up to 20 ns) the bench reported -21 mV on the nominal circuit. Out glitched low while x and y rose together, and a 2 ns step in the regeneration moved the trip by 0.6 mV. The strobe source now has corners every 0.5 ns for 12 ns after each rising edge, which gives the same trip as a 0.25 ns maximum step, within 0.1 mV.
- **Glitch on out.** With a strong tail (4/0.5) p and q charged almost to the tail before the latch moved, and x and y rose together to 0.6 V, so both inverters switched. The tail was made weak (1/1) and the x/y inverters were given standard pfets for a 0.91 V threshold (hvt had put it lower).
- **Sigma of 7 mV.** The first samples spread with sigma near 7 mV. The kit scales nfet_01v8 Vt mismatch up about four times at 0.42/0.15 (sigma about 55 mV), and the resets released at the same time as the tail turned on, so their spread set when each side began. The latch pfets, with the well on vdd and their Vt raised by body effect, started only when the input pair was already in triode, which gave a latch gain of only 2.3. The resets now let go one inverter ahead of the tail, and the latch pfets are lvt. The latch sensitivity fell from 0.44 to 0.06 and the reset sensitivity fell below 0.008.
- **Wrong decisions with well-tied latch pfets.** Tying the latch pfets' wells to p and q removed their body effect, but their gate capacitance to the well then coupled x to q and y to p. The faster side pulled the wrong output up first, so every decision was inverted. The wells went back to vdd, with lvt devices.
- **Comparing samples across decks.** A mismatch draw depends on the instance order in the deck, so the same seed in a deck with other blocks gives another comparator. Sensitivities were therefore taken with deliberate offsets on the nominal circuit.

## Open

- Only the tt offset is a row. The offset at ss_cold and ff_hot with mismatch was not run.
- The n-well loads of p and q and the wire loads are estimates (5 fF and 2 to 10 fF), marked in the netlists.
- The calibration bench with the controller has not been run with these blocks here.
