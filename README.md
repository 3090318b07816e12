# asclowpass

asclowpass is a 1 kHz second-order Gm-C low-pass filter for the vibration and strain channels of a
condition-monitoring chip, where it sits ahead of a slow ADC. It is built on IHP SG13G2 with the
sg13_lv devices and runs from 1.08 to 1.32 V on 0.45 uA (tt, every pin counted). Its four transconductors are the
bulk-driven modified symmetrical OTA with composite transistors in weak inversion from E. D. C.
Cotrim's thesis, "An ultra-low-voltage, ultra-low-power CMOS transconductance amplifier for
low-frequency Gm-C applications" (title translated from Portuguese, Federal University of Itajuba,
2011), ported from a 0.35 um n-well process.

## Block diagram

```
             TRIM[3:0]         EN          (decoded on thick-oxide devices)
                |               |
          +-----v-------+   +---v------+
          | trim_mirror |<--| ptat_ref |   IREF: PTAT current
          +--+------+---+   +----------+
       PB_IN |      | PB_OTA (OTAs and both CMFB tails)   PB_FIX (buffer)
  INP/INN +--v--+  X  +-----+  Y  +-----------+
  -10k--->| G1  |--+--| G2  |--+--| sf_buffer |--> OUTP/OUTN (2 pF sampling load)
          +-----+  |  +-----+  |  +-----------+
             C1 ===+     C2 ===+     (cap_cmim, floating halves and grounded parts)
          +-----+  |  +-----+  |
          | G3  |<-+--| G4  |<-+     G3: Y -> X, G4: Y -> Y, both inverting
          +-----+     +-----+
      cmfb on X steers G1 and G3's output sources, cmfb on Y those of G2 and G4
```

The five blocks are hand-written transistor-level schematics in ip/, and the OTA is also drawn
(tools/layout/ota.py) and extracted, so the filter's figures below come from the schematic with
the four OTAs replaced by the extracted cell. A Python model (asclowpass/model.py), built at each
corner from block runs, carries the records that are too long for CI. The datasheet,
doc/datasheet.rst, holds the pins, the operating conditions, every figure with its source and
run, the model and its long records, and what changed in the port from the 0.35 um process.

## Results

Every row of the specification at each corner. The OTA is the extracted layout (parasitics "c")
and the other four blocks are transistor-level schematics. The run is `signoff run
signoff/asclowpass.toml`, whole, inside `.ci/run` on a clean clone of commit 1e8377a (ngspice 45,
SG13G2 models from PDK_ROOT). The design has changed since (thick-oxide EN and TRIM decoding,
CMFB bias from PB_OTA, quieter OTA sources, the redrawn OTA), and this table has not been renewed;
the section "Changes since the recorded figures" of the datasheet gives what was measured since,
and signoff/pending lists what is open, including the sampling rows with a reset hold capacitor. Its verdict is SIGNOFF OPEN: every locked
row is met, and two of the project's own rows stand open in signoff/pending (trim_code_range
and bias_supply, each after three recorded attempts). The datasheet gives the project's own rows,
the mismatch spreads, the enable current and the model's figures.

Besides the three locked corners, every row also runs at the two passive crossings, where the
transistors and the passives pull f_-3dB in opposite directions and the trim reaches its ends:
ss_bcs (ss, bcs passives, 1.08 V, 0 C) and ff_wcs (ff, wcs passives, 1.32 V, 70 C). Each
whole-filter bench picks its own trim code first (AC search at 27 C and 1.2 V) and runs at that
code: 7 at tt, 11 at ss, 4 at ff, 1 at ss_bcs and 14 at ff_wcs.

| row | limit | tt | ss | ff | ss_bcs | ff_wcs | status |
|---|---|---|---|---|---|---|---|
| function_tt: gain of a 100 Hz tone | -1 to +1 dB | -0.09 dB | | | | | met |
| function: gain of a 100 Hz tone | -1 to +1 dB | -0.09 dB | +0.01 dB | -0.06 dB | +0.12 dB | -0.14 dB | met |
| stopband: 10 kHz against 100 Hz | at least 30 dB | 42.9 dB | 42.6 dB | 43.2 dB | 43.4 dB | 42.5 dB | met |
| f3db_trimmed: -3 dB frequency at 27 C, picked code | 950 to 1050 Hz | 979.7 Hz | 1017.3 Hz | 976.3 Hz | 997.3 Hz | 1010.0 Hz | met |
| f3db_drift: 0 to 70 C at the 27 C code | at most 10% | 2.37% | 3.03% | 0.60% | 2.80% | 1.48% | met |
| thd: 60 mVpp at 250 Hz | at most 1% | 0.051% | 0.050% | 0.048% | 0.080% | 0.034% | met |
| thd_100mvpp (stretch) | at most 1% | 0.143% | 0.137% | 0.134% | 0.225% | 0.094% | met |
| noise: 1 Hz to 1 kHz | at most 300 uVrms | 186.3 | 170.8 | 208.7 | 189.2 | 188.3 uVrms | met |
| noise_200uv (stretch) | at most 200 uVrms | 186.3 | 170.8 | 208.7 | 189.2 | 188.3 uVrms | missed at ff |
| offset: sigma, 30 fixed-seed samples | at most 20 mV | 7.80 mV | | | | | met |
| supply_current: 1.2 V, 27 C | at most 0.6 uA | 0.442 uA | | | | | met |
| startup: 1 ms ramp to 1% settling | at most 20 ms | 2.35 ms | 2.54 ms | 2.25 ms | 2.54 ms | 2.20 ms | met |
| cmfb_stability: worse CM loop | at least 45 deg | 70.0 deg | 73.0 deg | 67.0 deg | 68.7 deg | 72.0 deg | met |
| model_agreement: model f_-3dB against the transistors' | at most 5% | 0.14% | 0.12% | 0.04% | 0.13% | 0.06% | met |

f3db_trimmed is the -3 dB frequency furthest from 1 kHz over 1.08, 1.2 and 1.32 V at 27 C, with
the code picked at 1.2 V and then held. The stretch rows gate nothing. noise_200uv misses at ff
(208.7 uVrms), and the item stands in signoff/pending.

## Use

The project needs these tools on the machine: ngspice 45 with OSDI, the IHP SG13G2 kit under
PDK_ROOT (models compiled for ngspice), Python 3 with numpy, scipy, matplotlib, pytest, gdstk and
the klayout module (requirements.txt), and `signoff`, the sign-off command installed on this
machine, which also runs KLayout DRC, Magic and netgen for the drawn OTA. Only a verdict
of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failure is on the open
list, signoff/pending.

`make check` and `make demo` first install requirements.txt with pip (into the active virtual
environment, or else the user's own) and stop with a message naming what is missing when ngspice,
`signoff` or the kit under PDK_ROOT is not there.

| command | what it does |
|---|---|
| `make check` | the test command: pytest, then `signoff run` whole on each configuration in signoff/ |
| `make layout` | draws the OTA into build/layout/ota.gds (`make layout-png` renews doc/ota_layout.png) |
| `make crossings` | block and filter benches at the crossings, outside CI, into build/crossings (about 6 minutes) |
| `make demo` | runs the filter alone at typical and writes build/demo/response.png |
| `make sim BENCH=trim CORNER=ss` | one bench at one corner |
| `make review` | the block benches of the design review at every corner |
| `make noise-split` | each device's share of the output noise at tt, on the schematic so that devices keep their names |
| `make tables` | rebuilds the gm/ID tables into build/gmid (`make gmid` renews tools/gmid) |
| `make sweeps` | f_-3dB over every code and over temperature, responses and start-up on transistors, into doc/sweeps.md and its plots (about 11 minutes) |
| `make long-records` | the model's mismatch THD histograms, long output spectrum and dynamic range, into doc/long_records.md and its plots |
| `make datasheet` | every plot and generated table of the datasheet (the two targets above and the layout picture) |

`.ci/run` installs what it uses, builds the OTA layout, runs `make check` and prints signoff/pending. On this machine (8
cores) the whole run took 1002 s on a clean clone, with an empty HOME.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one subcircuit a block, hand-written, with the reason for each size beside the device |
| benches/ | plain ngspice testbenches, one a row group, and the shared pins and fixture |
| asclowpass/ | measure.py (-3 dB frequency, tones, THD, settling, worst case), the benches' post scripts, the model (model.py) and its bench (model_bench.py) |
| tools/ | the gm/ID sweep (gmid.sp, gmid.py and its output in tools/gmid/), the OTA layout script and our own rule script (tools/layout/), the crossings run, the demo, the noise split, the sweeps and long records of the datasheet, and the tool check of make (requirements.sh) |
| tests/ | pytest cases for measure.py, the post scripts, the rule script, the model and the tool check, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (asclowpass.toml for the filter, ota.toml for the drawn OTA), the copy of the locked limits and the open items |
| doc/ | the datasheet, design review, design notes, changes to the plan, the crossings, sweeps and long-record tables, and plots |
