# Flip-flop and clock gate study

Every flip-flop and clock gate below was simulated with ngspice on the extracted netlists (build/extracted/NAME.spice). The report was written by `python -m ratehalfclock.study -j 8` on commit e34b38e.

Corners run: tt_025C_3v30 (tt, 3.3 V, 25 C), ss_100C_3v00 (ss, 3 V, 100 C).

## Flip-flops

The flip-flops run at equal throughput, 100 Mbit/s, with 16 copies on one rhc_buf_4 driven from an ideal clock source and Q of each copy into 21 fF. A dual-edge cell runs at a 50 MHz clock and a single-edge cell at 100 MHz.

### Ranking

The flip-flops are ranked by clock energy per bit, then by area, clock-to-Q and D-to-Q. D-to-Q is the largest setup plus clock-to-Q over the capturing edges and the two senses of D, and clock-to-Q is the largest of its edges and senses.

tt_025C_3v30:

| rank | cell | clock energy per bit (fJ) | area (um2) | clock-to-Q (ps) | D-to-Q (ps) |
|---|---|---|---|---|---|
| 1 | rhc_detff_1 | 152 | 46.89 | 873 | 993 |
| 2 | rhc_dff_1 | 218 | 41.03 | 1228 | 1242 |

At tt_025C_3v30, rhc_detff_1 needs 30 % less clock energy per bit than rhc_dff_1.

ss_100C_3v00:

| rank | cell | clock energy per bit (fJ) | area (um2) | clock-to-Q (ps) | D-to-Q (ps) |
|---|---|---|---|---|---|
| 1 | rhc_detff_1 | 125 | 46.89 | 1262 | 1396 |
| 2 | rhc_dff_1 | 178 | 41.03 | 1718 | 1739 |

At ss_100C_3v00, rhc_detff_1 needs 30 % less clock energy per bit than rhc_dff_1.

### Clock energy and clock-pin capacitance

D of every copy is held by one source. The clock energy is what the buffer's supply and the cells' supply give over 16 bit times after two bits of start-up, divided by 16 copies and 16 bits. The D source and the ideal clock source are not counted. The hand figure is C V^2 for each rise of every net of one copy and of the buffer that switches in the run, with wiring from the netlist (a coupling capacitor counts in full on each of its nets) and the devices' gate and junction capacitance. The buffer's share is checked alike against its own nets and the CLK pin nets that it charges. The clock-pin capacitance is the charge into the CLK pin of one copy over each edge divided by VDD, against the Liberty's figure, which is the larger of the two D states at a 300 ps ramp. The ratios must lie within 1.4 (energy) and 1.15 (capacitance) either way.

| cell | corner | D = 0 (fJ) | D = 1 (fJ) | mean (fJ) | C V^2 (fJ) | ratio, D = 0 / D = 1 | of which buffer (fJ) | buffer C V^2 (fJ) | ratio, D = 0 / D = 1 |
|---|---|---|---|---|---|---|---|---|---|
| rhc_detff_1 | tt_025C_3v30 | 153 | 152 | 152 | 149 | 1.028 / 1.021 | 22.9 | 21.7 | 1.054 / 1.055 |
| rhc_detff_1 | ss_100C_3v00 | 125 | 124 | 125 | 123 | 1.017 / 1.010 | 18.6 | 17.9 | 1.038 / 1.038 |
| rhc_dff_1 | tt_025C_3v30 | 220 | 217 | 218 | 201 | 1.092 / 1.078 | 45.9 | 43.5 | 1.055 / 1.055 |
| rhc_dff_1 | ss_100C_3v00 | 179 | 177 | 178 | 166 | 1.078 / 1.062 | 37.3 | 36 | 1.038 / 1.038 |

| cell | corner | rise, D = 0 (fF) | rise, D = 1 (fF) | rise, Liberty (fF) | ratio | fall, D = 0 (fF) | fall, D = 1 (fF) | fall, Liberty (fF) | ratio | mean (fF) |
|---|---|---|---|---|---|---|---|---|---|---|
| rhc_detff_1 | tt_025C_3v30 | 2.81 | 2.81 | 2.79 | 1.008 | 2.81 | 2.81 | 2.78 | 1.012 | 2.81 |
| rhc_detff_1 | ss_100C_3v00 | 2.76 | 2.76 | 2.73 | 1.011 | 2.76 | 2.76 | 2.73 | 1.011 | 2.76 |
| rhc_dff_1 | tt_025C_3v30 | 2.82 | 2.82 | 2.79 | 1.008 | 2.82 | 2.82 | 2.79 | 1.011 | 2.82 |
| rhc_dff_1 | ss_100C_3v00 | 2.77 | 2.77 | 2.74 | 1.010 | 2.77 | 2.77 | 2.74 | 1.010 | 2.77 |

### Total energy

The same bench runs the pattern 1111010110010000, D of each copy through its own rhc_buf_1. The total energy is what the buffer's, the cells' and the D drivers' supplies give over one whole pattern, less the C V^2 of the Q loads at each rise, divided by the copies and the bits. It includes the D drive energy, which is also shown apart below. The clock energy beside them is the mean with D held, from the section above. The second figure adds up the Liberty's energies for the same edges: the Q arc where Q moves, the CLK pin's otherwise, the D pin's at each D edge, the CLK pin's C V^2, a share of the clock buffer's energy, leakage, and the hand figure of the D drive energy.

| cell | corner | clock energy per bit (fJ) | D drive energy per bit (fJ) | total energy per bit (fJ) | load C V^2 removed (fJ) | from the Liberty (fJ) | ratio |
|---|---|---|---|---|---|---|---|
| rhc_detff_1 | tt_025C_3v30 | 152 | 112 | 348 | 57.2 | 309 | 1.125 |
| rhc_detff_1 | ss_100C_3v00 | 125 | 86 | 278 | 47.3 | 252 | 1.102 |
| rhc_dff_1 | tt_025C_3v30 | 218 | 66 | 416 | 57.2 | 386 | 1.079 |
| rhc_dff_1 | ss_100C_3v00 | 178 | 51.8 | 331 | 47.3 | 309 | 1.070 |

### D drive energy

The 16 D drivers of the pattern run share one supply of their own. The D drive energy is what it gives over the same window, divided by the copies and the bits, so it holds the charge of the D pins as well as the drivers' own switching and leakage. The D pin of copy 0 must rise and fall exactly as often as the pattern in the window.

The hand figure counts the D pin's Liberty rise capacitance times VDD^2 at each write, and adds the Liberty's internal energy of rhc_buf_1 at each D edge into the pin's rise or fall capacitance at the ideal source's 60 ps slew, and its leakage. A write is a rise of a net that D reaches through a transistor's channel (a latch's storage node), counted on copy 0, or a D rise where D reaches no such net. Only rises count, because the supply gives the pin no charge while it falls. A latch that opens at a CLK edge while it holds 0 and D is 1 is written then, so in rhc_detff_1, whose D feeds both latches, every D rise is followed by a second write at the next CLK edge, and the D pin draws its charge twice. The master latch of rhc_dff_1 opens as D moves, so it is written once. The ratio must lie within 1.4 either way.

| cell | corner | D rises / falls in 16 bits | writes | D drive energy per bit (fJ) | D pin rise / fall, Liberty (fF) | C V^2 of the writes (fJ) | rhc_buf_1 own energy (fJ) | hand figure (fJ) | ratio |
|---|---|---|---|---|---|---|---|---|---|
| rhc_detff_1 | tt_025C_3v30 | 4 / 4 | 8 | 112 | 12 / 9.06 | 65.3 | 20.4 | 85.6 | 1.305 |
| rhc_detff_1 | ss_100C_3v00 | 4 / 4 | 8 | 86 | 11.5 / 9.06 | 51.9 | 17 | 68.9 | 1.248 |
| rhc_dff_1 | tt_025C_3v30 | 4 / 4 | 4 | 66 | 11.4 / 8.41 | 31.1 | 20.3 | 51.4 | 1.282 |
| rhc_dff_1 | ss_100C_3v00 | 4 / 4 | 4 | 51.8 | 11 / 8.42 | 24.7 | 17 | 41.7 | 1.243 |

### Timing

Clock-to-Q, setup and hold are read from the Liberty of each corner and interpolated at a 21 fF load and at the slews measured on the pattern: CLK at the pin of one of the 16 copies that rhc_buf_4 drives, and D from rhc_buf_1 into one D pin. A rising slew runs from the last 20 % crossing before the 50 % crossing to the first 80 % crossing after it, and a falling one the other way round. The CLK slew must lie within 1.15 of the Liberty's transition of rhc_buf_4 into 16 CLK pins either way. The D slew has no second figure, because the load that D meets changes while it moves (a latch opens or a keeper is overwritten). A sense names the edge of D and of Q alike. The simulated clock-to-Q is the mean over the edges of the pattern that move Q of that copy, and it must lie within 1.1 of the Liberty's either way. Setup and hold are not simulated again here.

| cell | corner | CLK edge | CLK slew (ps) | rhc_buf_4 Liberty (ps) | D slew, rise / fall (ps) | clock-to-Q, rise (ps) | simulated | clock-to-Q, fall (ps) | simulated | setup, rise (ps) | setup, fall (ps) | hold, rise (ps) | hold, fall (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rhc_detff_1 | tt_025C_3v30 | rise | 202 | 210 | 392 / 94 | 873 | 905 | 750 | 777 | 73 | 7 | 32 | 30 |
| rhc_detff_1 | tt_025C_3v30 | fall | 166 | 162 | 392 / 94 | 815 | 833 | 818 | 841 | 177 | -179 | -95 | 273 |
| rhc_detff_1 | ss_100C_3v00 | rise | 277 | 288 | 437 / 131 | 1262 | 1313 | 1090 | 1130 | 10 | 15 | 139 | 49 |
| rhc_detff_1 | ss_100C_3v00 | fall | 230 | 227 | 437 / 131 | 1173 | 1201 | 1189 | 1227 | 223 | -252 | -127 | 386 |
| rhc_dff_1 | tt_025C_3v30 | rise | 213 | 211 | 47 / 42 | 827 | 843 | 1228 | 1239 | -19 | 15 | 128 | 26 |
| rhc_dff_1 | ss_100C_3v00 | rise | 290 | 288 | 71 / 62 | 1205 | 1234 | 1718 | 1746 | -46 | 21 | 200 | 45 |

## Clock gates

Each gate drives the CLK pins of 16 rhc_detff_1 (D held at 0) from GCLK, with CLK at 50 MHz through rhc_buf_4 from an ideal source and EN through rhc_buf_1. Each run starts GCLK low (the gate has no defined power-up level), and EN is low from the start, so GCLK holds low until EN rises in the middle of a CLK phase (75 ns in the CLK-high phase, 85 ns in the CLK-low phase, one run each). Raised in the CLK-high phase, the next CLK edge is a fall, GCLK rises with it and from then on follows the complement of CLK (mode C, which gives Δ_RF and Δ_FR). Raised in the CLK-low phase, GCLK follows CLK (mode F, Δ_RR and Δ_FF). Each Δ is the mean over 4 cycles from the 50 % crossing of CLK at the gate's pin to that of GCLK, and the spread is the largest Δ less the smallest. The un-gating latency runs from EN's 50 % crossing at the gate's pin to GCLK's first.

The gates are ranked by Δ spread, then by un-gated energy per CLK cycle (the mean of both modes), area and the longer un-gating latency of the two phases. The wait gate rhc_detcgw_1 will join this table once it is drawn. It follows CLK only, so it will have Δ_RR and Δ_FF but no Δ_RF or Δ_FR.

tt_025C_3v30:

| rank | cell | Δ spread (ps) | un-gated energy per cycle (fJ) | area (um2) | un-gating latency (ps) |
|---|---|---|---|---|---|
| 1 | rhc_detcg_1 | 125 | 1.63e+03 | 72.28 | 5909 |

ss_100C_3v00:

| rank | cell | Δ spread (ps) | un-gated energy per cycle (fJ) | area (um2) | un-gating latency (ps) |
|---|---|---|---|---|---|
| 1 | rhc_detcg_1 | 173 | 1.31e+03 | 72.28 | 6306 |

### Edge delays

The load is the charge into the 16 CLK pins over each GCLK edge divided by VDD. The Liberty's Δ were taken into a plain capacitor, and the pins' own switching moves Δ by a few per cent, so the check against the Liberty runs the same two cases once more with GCLK into one capacitor of 16 times the Liberty's rhc_detff_1 CLK pin capacitance. Each of those Δ is compared with the gate's Liberty at that capacitance and at the CLK slew measured at the gate's pin (20 to 80 %). It must lie within 1.05 of the Liberty's Δ either way, and within the square root of that Δ's ratio to its nearest neighbour in the Liberty, so that it lies nearer its own Δ than any other and a Δ taken from a swapped edge fails. The limit column gives the tighter of the two.

| cell | corner | load (fF) | Δ_RR (ps) | Δ_FF (ps) | Δ_RF (ps) | Δ_FR (ps) | spread (ps) |
|---|---|---|---|---|---|---|---|
| rhc_detcg_1 | tt_025C_3v30 | 44.9 | 911 | 860 | 786 | 842 | 125 |
| rhc_detcg_1 | ss_100C_3v00 | 44.2 | 1312 | 1253 | 1140 | 1205 | 173 |

| cell | corner | capacitor (fF) | CLK slew, rise / fall (ps) | Δ | simulated (ps) | Liberty (ps) | ratio | limit | nearest in the Liberty (ps) |
|---|---|---|---|---|---|---|---|---|---|
| rhc_detcg_1 | tt_025C_3v30 | 44.6 | 58 / 69 | Δ_RR | 930 | 924 | 1.007 | 1.0149 | Δ_FF (897) |
| rhc_detcg_1 | tt_025C_3v30 | 44.6 | 58 / 69 | Δ_FF | 899 | 897 | 1.002 | 1.0149 | Δ_RR (924) |
| rhc_detcg_1 | tt_025C_3v30 | 44.6 | 58 / 69 | Δ_RF | 825 | 821 | 1.006 | 1.0235 | Δ_FR (860) |
| rhc_detcg_1 | tt_025C_3v30 | 44.6 | 58 / 69 | Δ_FR | 861 | 860 | 1.002 | 1.0214 | Δ_FF (897) |
| rhc_detcg_1 | ss_100C_3v00 | 43.7 | 78 / 88 | Δ_RR | 1341 | 1332 | 1.007 | 1.0116 | Δ_FF (1301) |
| rhc_detcg_1 | ss_100C_3v00 | 43.7 | 78 / 88 | Δ_FF | 1307 | 1301 | 1.004 | 1.0116 | Δ_RR (1332) |
| rhc_detcg_1 | ss_100C_3v00 | 43.7 | 78 / 88 | Δ_RF | 1193 | 1185 | 1.007 | 1.0187 | Δ_FR (1230) |
| rhc_detcg_1 | ss_100C_3v00 | 43.7 | 78 / 88 | Δ_FR | 1234 | 1230 | 1.004 | 1.0187 | Δ_RF (1185) |

### Energy and un-gating latency

The energy is what the gate's own supply gives per CLK cycle, over 2 cycles while gated and over 4 un-gated cycles in each mode. The clock buffer, the EN driver and the 16 flip-flops have supplies of their own, which are not counted. The un-gated energy includes the charge that GCLK puts into the 16 CLK pins at each rise, which is also shown apart as VDD times the charge through the GCLK wire. The hand figure is C V^2 for each rise of every net of the gate but CLK and EN, with wiring from the netlist and the devices' gate and junction capacitance, plus 16 times the CLK net of rhc_detff_1's netlist at each GCLK rise. The ratios must lie within 1.4 either way. Each latency is checked against the time from EN to the next CLK edge plus the Liberty's Δ of that edge (Δ_FR after the CLK-high phase, Δ_RR after the CLK-low phase), within 1.1.

| cell | corner | gated (fJ) | C V^2 (fJ) | ratio | mode F (fJ) | of which CLK pins (fJ) | C V^2 (fJ) | ratio | mode C (fJ) | of which CLK pins (fJ) | C V^2 (fJ) | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rhc_detcg_1 | tt_025C_3v30 | 266 | 281 | 0.945 | 1.7e+03 | 489 | 1.34e+03 | 1.270 | 1.55e+03 | 489 | 1.21e+03 | 1.279 |
| rhc_detcg_1 | ss_100C_3v00 | 218 | 232 | 0.940 | 1.37e+03 | 397 | 1.11e+03 | 1.237 | 1.24e+03 | 397 | 1e+03 | 1.241 |

| cell | corner | latency, EN in CLK-high (ps) | next edge + Liberty Δ (ps) | ratio | latency, EN in CLK-low (ps) | next edge + Liberty Δ (ps) | ratio |
|---|---|---|---|---|---|---|---|
| rhc_detcg_1 | tt_025C_3v30 | 5877 | 5893 | 0.997 | 5909 | 5922 | 0.998 |
| rhc_detcg_1 | ss_100C_3v00 | 6255 | 6280 | 0.996 | 6306 | 6326 | 0.997 |

## The dual-edge checker against OpenSTA

This part was written by `make proof` on commit e34b38e.

The checker times every register pair of the routed block from two OpenSTA dumps (every gate in mode F, every gate in mode C) and the Liberty. The reference is OpenSTA itself, once for each mode combination of the two gates with generated clocks on their outputs, and a pair's reference slack is the least over those runs. They must agree within 2 ps. The tightest-condition run is one conventional OpenSTA run with a single-edge view of the library, a clock period of the shorter CLK phase, and the gates' Δ spread and the clock tree's duty distortion as uncertainty. A pair's gain is its reference slack less its tightest-run slack, and the checker predicts it within the same bar.

Corners run: tt_025C_3v30, ss_100C_3v00. Duties run: 40%, 50%, 60%.

| corner | duty | pairs | worst setup difference (ps) | worst hold difference (ps) | worst gain error (ps) | least setup gain (ps) | pairs that miss |
|---|---|---|---|---|---|---|---|
| tt_025C_3v30 | 40% | 19 | 0.01 | 0.01 | 0.06 | 311.5 | 0 |
| tt_025C_3v30 | 50% | 19 | 0.01 | 0.01 | 0.06 | 52.9 | 0 |
| tt_025C_3v30 | 60% | 19 | 0.01 | 0.01 | 0.06 | 52.9 | 0 |
| ss_100C_3v00 | 40% | 19 | 0.01 | 0.01 | 0.14 | 429.8 | 0 |
| ss_100C_3v00 | 50% | 19 | 0.01 | 0.01 | 0.14 | 70.5 | 0 |
| ss_100C_3v00 | 60% | 19 | 0.01 | 0.01 | 0.14 | 70.5 | 0 |

The 50 % and 90 % points of the cumulative setup slack histogram over the register pairs, in ps, for the checker and for the tightest-condition run:

| corner | duty | pairs | checker 50 % | tightest 50 % | checker 90 % | tightest 90 % | largest same-gate gain |
|---|---|---|---|---|---|---|---|
| tt_025C_3v30 | 40% | 19 | 6900.9 | 6565.7 | 7172.0 | 6835.5 | 336.6 |
| tt_025C_3v30 | 50% | 19 | 8664.7 | 8565.7 | 8935.7 | 8835.5 | 100.4 |
| tt_025C_3v30 | 60% | 19 | 6664.7 | 6565.7 | 6935.7 | 6835.5 | 100.4 |
| ss_100C_3v00 | 40% | 19 | 6442.1 | 5955.8 | 6798.9 | 6313.2 | 486.4 |
| ss_100C_3v00 | 50% | 19 | 8103.9 | 7955.8 | 8460.7 | 8313.2 | 148.1 |
| ss_100C_3v00 | 60% | 19 | 6103.9 | 5955.8 | 6460.7 | 6313.2 | 148.1 |

The checker took 0.15 s and the OpenSTA reference 0.74 s on the block (tt_025C_3v30, duty 50%), a ratio of 4.82. Both times include starting Python and reading the inputs.
