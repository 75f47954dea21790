# Esswin

Esswin is a 16-word by 16-bit register-file macro for a small processor core, built from 8T bitcells on IHP SG13G2 with 1.2 V sg13_lv devices. It has one read port and one write port, both acting on the rising edge of one clock. Each column's single-ended read bitline is sensed by a clocked StrongARM comparator against a reference from an rppd ladder, in place of the usual inverter. In test mode the same comparator gains hysteresis steered by its previous decision and checks the bitline against two window references 200 mV apart, so a production tester reads each column's bitline margin as two bits (01 in band, 11 above, 00 below).

```
            RA[3:0] RE                       WA[3:0] WE        D[15:0]
               |                                |                 |
   CLK --> esswin_control --RPH,PCHB,STROBE--+  |                 |
               |            WPH, LATCH       |  |                 |
        esswin_decoder (read)          esswin_decoder (write)  16 x esswin_write_driver
               | RWL[15:0]                   | WWL[15:0]          | WBL, WBLB
               v                             v                    v
        +---------------------- 16 x esswin_column ---------------------+
        |  16 x esswin_bitcell on RBL, WBL, WBLB                        |
        |  esswin_precharge on RBL                                      |
        |  esswin_comparator (RBL against REF, STROBE, TM, PRESET, PVAL) |--> Q[15:0]
        +---------------------------------------------------------------+
               ^ REF
        esswin_ladder (VHI, VSENSE, VLO, reference mux) <-- TM, REFSEL
```

Every block is a hand-written SPICE subcircuit in `spice/`, simulated on the kit's devices in ngspice. The read column is drawn in Magic from the kit's device generators: the bitcell, the precharge and the comparator each by their own script in `layout/`, placed by hand at a 6.0 um pitch and abutted into the column by `layout/esswin_column.tcl` (bitcell 18.8 um2 at its pitch, comparator 185 um2 with 79 fF of wiring, column 508 um2). Every bench simulates the extracted netlist of each drawn block it uses. The datasheet is `doc/datasheet.rst`.

![Drawn read column](doc/column_layout.png)

## Results

Figures come from one run of `.ci/run` on a clean clone of commit 112b29d, 45 minutes on 8 cores (`signoff run` on `signoff/column.toml`, SIGNOFF PASS; on `signoff/esswin.toml`, SIGNOFF OPEN: every row or fault that failed is listed in `signoff/pending`). Every bench simulates the extracted netlist of each drawn block it uses (bitcell, precharge, comparator and column); the control, decoders, write drivers and ladder are schematics. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 105 C), sf_cold (1.08 V, -40 C) and fs_hot (1.08 V, 105 C).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Checkerboard and inverse, whole macro (function_typical, checkerboard) | 512 bits | 512 bits | every corner | met |
| Read access (access_time) | at most 4.0 ns | 2.35 ns | ss_cold | met |
| Read energy (read_energy) | at most 4 pJ | 4.72 pJ | tt | unmet, pending with three recorded attempts |
| Sense margin, mean - 3 sigma (sense_margin) | at least 60 mV | 208 mV, 40 samples | ss_cold | met |
| Hold margin, mean - 4 sigma | at least 150 mV | 358 mV, 40 samples | ff_hot at 1.08 V, 105 C | met |
| Write margin, mean - 4 sigma | at least 100 mV | 221 mV, 40 samples | ss_cold | met |
| Write-port margin (own row) | above 0 mV | 178 mV | fs_hot | met |
| REF settling (own row) | at most 40 ns | 38.1 ns | ss_cold | met |
| Hysteresis at VHI and VLO (hysteresis) | 15 to 50 mV | 17.9 to 21.9 mV | every corner | met |
| Residual kick (own row) | within 5 mV | 0.5 to 4.8 mV | every corner | met |
| Window results (window) | 64 | 64 | every corner | met |
| Window results under mismatch (window_mismatch) | 64 in every sample | 64 in every sample | ss_cold | met |
| REF at the window reads (own row) | within 3 mV | +1.87 mV | ff_hot | met |
| REF under whole-word data (own row) | within 3 mV | +1.84 mV | ff_hot (run at ss_cold and ff_hot) | met |
| Drawn column (column.toml): DRC, LVS, extraction, read of 1 and 0, sample match | 0 errors, match, 2 reads, within 5% | clean, match, 2 reads, STROBE to Q 0.94 ns, -3.2% | tt, ss_cold, ff_hot | met |
| Comparator wiring on the nets that switch every read / on the others (stretch, column.toml) | 1.5 fF / 4 fF aimed at | 7.3 fF (d2) / 6.0 fF (hold1) | extraction | missed, pending |
| Model agreement, vmin, sequencer | | | | not built, listed in `signoff/pending` |
| Planted write-port fault (bitcell_tied_pulldown) | caught | no value at ff_hot and fs_hot | | pending |

The crossings outside the locked corners (slow and hot at 1.08 V, fast and cold at 1.32 V, fs and hot at 1.32 V, and passives against the transistors) are in `doc/crossings.rst`, from `make crossings` on the tree of commit f198d97; every row met there.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 with the kit's OSDI models, Magic, Netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff/esswin.toml` includes the locked limits `signoff/esswin.limits.toml`, lists the leaf blocks, takes the layout of every drawn block and holds every bench. `signoff/column.toml`, of kind analog, judges the drawn column alone: DRC in the kit's deck, LVS, extraction, its read rows and the sampling capacitor's match, and prints the comparator's wiring net by net. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the last line is SIGNOFF OPEN.

## Use

On a fresh machine with the tools above, the set-up and the tests are

```
python3 -m pip install numpy pytest
make check
```

`make check` runs the unit tests of the measurement scripts, draws the column, then runs `signoff run` on `signoff/column.toml` and `signoff/esswin.toml`, and prints `signoff/pending`. CI runs it through `.ci/run`, which also installs Magic, Netgen and KLayout where they are missing.

| Target | What it does |
|---|---|
| `make read CORNER=ss VDD=1.08 TEMP=-40` | writes and reads the checkerboard and its inverse on the whole macro, prints bits read, access time and read energy in all and by block |
| `make margins SEEDS=40` | hold margin, write margin and the sense bench's offset and margin under mismatch |
| `make window CORNER=ff TEMP=105` | forces read bitline levels inside and outside the band and prints each column's two bits |
| `make layout` | draws the column and its blocks into `build/layout/` with Magic |
| `make column` | draws the column, runs its DRC, LVS and extraction and repeats a read of 1 and of 0 on the extracted netlist (`signoff run signoff/column.toml`) |
| `make crossings` | runs the shortest benches at the corner crossings; results in `build/crossings/summary.txt` |
| `make test` | unit tests of the measurements |
| `make vectors` | rewrites the read, access, sense and REF-under-data benches' input sources |
| `make model`, `make seq` | not built yet; they exit with an error |

CORNER takes tt, ss, ff, sf, fs or a corner's full name. VDD and TEMP default to the corner's own and must lie within 1.08 to 1.32 V and -40 to 105 C. A wrong corner, supply, temperature or seed count stops with an error.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file; `esswin.sp` holds the macro `esswin` and the same blocks with a supply pin each, `esswin_blocks` |
| layout/ | the Magic script of the read column and its PNG script |
| benches/ | ngspice decks, their input generator and the make targets' driver |
| measure/ | waveform measurements in Python, tested in tests/ |
| signoff/ | locked limits, configuration, pending list |
| doc/ | datasheet, design review, design failures, corner crossings, layout plot |
| tests/ | unit tests; cases/ holds the project's own inputs, faults/ the planted faults |
