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

Every block is a hand-written SPICE subcircuit in `spice/`, simulated on the kit's devices in ngspice. The datasheet is `doc/datasheet.rst`.

## Results

Figures come from the schematic (no block is drawn yet), from one run of `signoff run signoff/esswin.toml` through `.ci/run` on a clean clone (21.9 minutes, 160 CPU-minutes on 8 cores, last line SIGNOFF OPEN), except the hysteresis figures, which are from `signoff sim signoff/esswin.toml hysteresis --corner C`. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 105 C), sf_cold (1.08 V, -40 C) and fs_hot (1.08 V, 105 C).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Checkerboard and inverse, whole macro (function_typical, checkerboard) | 512 bits | 512 bits | every corner | met |
| Read access (access_time) | at most 4.0 ns | 1.74 ns | ss_cold | met on the schematic, extracted column not drawn |
| Read energy (read_energy) | at most 4 pJ | 4.47 pJ | tt | unmet, pending |
| Sense margin, mean - 3 sigma (sense_margin) | at least 60 mV | 280 mV on 20 of 40 samples | ss_cold | not measured in every sample, pending |
| Hold margin, mean - 4 sigma | at least 150 mV | 357 mV | ff_hot, 40 samples | met |
| Write margin, mean - 4 sigma | at least 100 mV | 202 mV | ss_cold, 40 samples | met |
| Write-port margin (own row) | above 0 mV | 178 mV | fs_hot | met |
| REF settling (own row) | at most 40 ns | 24.5 ns | ff_hot | met |
| Hysteresis at VHI and VLO (hysteresis) | 15 to 50 mV | 21.8 to 24.2 mV | tt, ff_hot, sf_cold, fs_hot | no figure at ss_cold, pending |
| Window results (window, window_mismatch) | 64 | | | bench not finished, pending |
| Model agreement, vmin, sequencer | | | | not built, listed in `signoff/pending` |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45 with the kit's OSDI models and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff/esswin.toml` includes the locked limits `signoff/esswin.limits.toml`, lists the leaf blocks and holds every bench. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the last line is SIGNOFF OPEN.

## Use

On a fresh machine with the tools above, the set-up and the tests are

```
python3 -m pip install numpy pytest
make check
```

`make check` runs the unit tests of the measurement scripts, then `signoff run signoff/esswin.toml`, and prints `signoff/pending`. CI runs it through `.ci/run`.

| Target | What it does |
|---|---|
| `make read CORNER=ss VDD=1.08 TEMP=-40` | writes and reads the checkerboard and its inverse on the whole macro, prints bits read, access time and read energy |
| `make margins SEEDS=40` | hold margin, write margin and the sense bench's offset and margin under mismatch |
| `make window CORNER=ff TEMP=105` | forces read bitline levels inside and outside the band and prints each column's two bits |
| `make test` | unit tests of the measurements |
| `make vectors` | rewrites the read, access and sense benches' input sources |
| `make column`, `make model`, `make seq` | not built yet; they exit with an error |

CORNER takes tt, ss, ff, sf, fs or a corner's full name. VDD and TEMP default to the corner's own and must lie within 1.08 to 1.32 V and -40 to 105 C. A wrong corner, supply, temperature or seed count stops with an error.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file |
| benches/ | ngspice decks, their input generator and the make targets' driver |
| measure/ | waveform measurements in Python, tested in tests/ |
| signoff/ | locked limits, configuration, pending list |
| doc/ | datasheet, design review, design failures |
| tests/ | unit tests; cases/ holds the project's own inputs |
