# Flip-flop study

Every flip-flop below was simulated with ngspice on the extracted netlists (build/extracted/NAME.spice) at equal throughput, 100 Mbit/s, with 16 copies on one rhc_buf_4 driven from an ideal clock source and Q of each copy into 21 fF. A dual-edge cell runs at a 50 MHz clock and a single-edge cell at 100 MHz. The report was written by `python -m ratehalfclock.study -j 8` on commit 72095a7.

Corners run: tt_025C_3v30 (tt, 3.3 V, 25 C), ss_100C_3v00 (ss, 3 V, 100 C).

## Ranking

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

## Clock energy and clock-pin capacitance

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

## Total energy

The same bench runs the pattern 1111010110010000, D of each copy through its own rhc_buf_1. Those drivers have a supply of their own, which is not counted. The energy of one whole pattern, less the C V^2 of the Q loads at each rise, is divided by the copies and the bits. The second figure adds up the Liberty's energies for the same edges: the Q arc where Q moves, the CLK pin's otherwise, the D pin's at each D edge, the CLK pin's C V^2, a share of the clock buffer's energy and leakage.

| cell | corner | energy per bit (fJ) | load C V^2 removed (fJ) | from the Liberty (fJ) | ratio |
|---|---|---|---|---|---|
| rhc_detff_1 | tt_025C_3v30 | 236 | 57.2 | 224 | 1.057 |
| rhc_detff_1 | ss_100C_3v00 | 192 | 47.3 | 183 | 1.047 |
| rhc_dff_1 | tt_025C_3v30 | 350 | 57.2 | 334 | 1.048 |
| rhc_dff_1 | ss_100C_3v00 | 279 | 47.3 | 268 | 1.042 |

## Timing

Clock-to-Q, setup and hold are read from the Liberty of each corner and interpolated at a 21 fF load and at the slews measured on the pattern: CLK at the pin of one of the 16 copies that rhc_buf_4 drives, and D from rhc_buf_1 into one D pin. A rising slew runs from the last 20 % crossing before the 50 % crossing to the first 80 % crossing after it, and a falling one the other way round. The CLK slew must lie within 1.15 of the Liberty's transition of rhc_buf_4 into 16 CLK pins either way. The D slew has no second figure, because the load that D meets changes while it moves (a latch opens or a keeper is overwritten). A sense names the edge of D and of Q alike. The simulated clock-to-Q is the mean over the edges of the pattern that move Q of that copy, and it must lie within 1.1 of the Liberty's either way. Setup and hold are not simulated again here.

| cell | corner | CLK edge | CLK slew (ps) | rhc_buf_4 Liberty (ps) | D slew, rise / fall (ps) | clock-to-Q, rise (ps) | simulated | clock-to-Q, fall (ps) | simulated | setup, rise (ps) | setup, fall (ps) | hold, rise (ps) | hold, fall (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rhc_detff_1 | tt_025C_3v30 | rise | 202 | 210 | 392 / 94 | 873 | 905 | 750 | 777 | 73 | 7 | 32 | 30 |
| rhc_detff_1 | tt_025C_3v30 | fall | 166 | 162 | 392 / 94 | 815 | 833 | 818 | 841 | 177 | -179 | -95 | 273 |
| rhc_detff_1 | ss_100C_3v00 | rise | 277 | 288 | 437 / 131 | 1262 | 1313 | 1090 | 1130 | 10 | 15 | 139 | 49 |
| rhc_detff_1 | ss_100C_3v00 | fall | 230 | 227 | 437 / 131 | 1173 | 1201 | 1189 | 1227 | 223 | -252 | -127 | 386 |
| rhc_dff_1 | tt_025C_3v30 | rise | 213 | 211 | 47 / 42 | 827 | 843 | 1228 | 1239 | -20 | 15 | 128 | 26 |
| rhc_dff_1 | ss_100C_3v00 | rise | 290 | 288 | 71 / 62 | 1205 | 1234 | 1718 | 1746 | -45 | 21 | 200 | 45 |
