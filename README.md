# asclowpass

asclowpass is a 1 kHz second-order Gm-C low-pass filter for the vibration and strain channels of a
condition-monitoring chip, where it sits ahead of a slow ADC. It is built on IHP SG13G2 with the
sg13_lv devices and runs from 1.08 to 1.32 V on 0.439 uA (tt, every pin counted, CI). Its four transconductors are the
bulk-driven modified symmetrical OTA with composite transistors in weak inversion from E. D. C.
Cotrim's thesis, "An ultra-low-voltage, ultra-low-power CMOS transconductance amplifier for
low-frequency Gm-C applications" (title translated from Portuguese, Federal University of Itajuba,
2011), ported from a 0.35 um n-well process.

## Block diagram

```
             TRIM[3:0]         EN          (one thick-oxide Schmitt-trigger stage a pin)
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

The six blocks (pin_input, ptat_ref, trim_mirror, ota, cmfb, sf_buffer) are hand-written
transistor-level schematics in ip/, and the OTA is also drawn (tools/layout/ota.py) and extracted,
so the filter's figures below come from the schematic with the four OTAs replaced by the
extracted cell. EN and each TRIM pin go through their own Schmitt-trigger input stage, so a pin
left between the rails still gives one defined state (V_IL and V_IH in doc/results.rst). A Python
model (asclowpass/model.py), built at each corner from block runs, carries the records that are
too long for CI. The datasheet, doc/datasheet.rst, holds the pins, the operating conditions,
every figure with its source and run, the model and its long records, and what changed in the
port from the 0.35 um process.

## Results

Every row of the specification at each corner, from one run: `signoff run
signoff/asclowpass.toml`, whole, inside `.ci/run` on a clean clone of commit 90f07bb with an
empty HOME (ngspice 45, SG13G2 models from PDK_ROOT). The OTA is the extracted layout (parasitics
"c"); the CMFB, the buffer, the capacitors, the reference, the trim and the input stages are
transistor-level schematics. `tools/results.py` (`make results`, pointed at that clone's build/signoff) wrote the table below from that run's
values, and doc/results.rst, which the datasheet includes, with every row of the project as well.
The verdict is SIGNOFF OPEN: every locked row is met, and the four rows that fail are the project's own rows listed in signoff/pending (trim_code_range, bias_supply, sample_error_reset, sample_common_mode); `signoff run signoff/ota.toml` in the same run gives SIGNOFF PASS for the drawn OTA.

Besides the three locked corners, every row also runs at the two passive crossings, where the
transistors and the passives pull f_-3dB in opposite directions and the trim reaches its ends:
ss_bcs (ss, bcs passives, 1.08 V, 0 C) and ff_wcs (ff, wcs passives, 1.32 V, 70 C). Each
whole-filter bench picks its own trim code first (AC search at 27 C and 1.2 V) and runs at that
code.

<!-- results: tools/results.py writes the table below -->
| row | limit | tt | ss | ff | ss_bcs | ff_wcs | status |
|---|---|---|---|---|---|---|---|
| function_tt | -1 to 1 dB | -0.0338 |  |  |  |  | met |
| function | -1 to 1 dB | -0.0338 | 0.0805 | 0.00508 | 0.111 | -0.00819 | met |
| stopband | at least 30 dB | 43.06 | 42.68 | 42.36 | 43.40 | 42.48 | met |
| f3db_trimmed | 950 to 1050 Hz | 981.0 | 1020.0 | 1025.8 | 1011.9 | 989.0 | met |
| f3db_drift | at most 10 % | 2.48 | 2.91 | 0.874 | 2.87 | 0.896 | met |
| thd | at most 1 % | 0.0524 | 0.0596 | 0.0428 | 0.0682 | 0.0405 | met |
| thd_100mvpp | at most 1 % | 0.146 | 0.166 | 0.12 | 0.191 | 0.112 | met |
| noise | at most 300 uVrms | 181.2 | 165.6 | 197.5 | 182.9 | 182.3 | met |
| noise_200uv | at most 200 uVrms | 181.2 | 165.6 | 197.5 | 182.9 | 182.3 | met |
| supply_current | at most 0.6 uA | 0.439 |  |  |  |  | met |
| startup | at most 20 ms | 2.32 | 2.48 | 2.16 | 2.53 | 2.16 | met |
| cmfb_stability | at least 45 deg | 71.81 | 72.01 | 69.81 | 72.78 | 69.29 | met |
| model_agreement | at most 5 % | 0.115 | 0.113 | 0.0361 | 0.115 | 0.0967 | met |
| offset (30 samples, sigma) | at most 20 mV | 5.5 |  |  |  |  | met |
<!-- results end -->

f3db_trimmed is the -3 dB frequency furthest from 1 kHz over 1.08, 1.2 and 1.32 V at 27 C, with
the code picked at 1.2 V and then held. Stretch rows gate nothing.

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
| `make results RUN="the CI run on a clean clone of commit abc1234"` | the README's table and doc/results.rst from the whole run in build/signoff |
| `make kit-drc`, `make kit-lvs` | the kit's own KLayout DRC (with antenna rules) and LVS decks on the drawn OTA |

`.ci/run` installs what it uses, runs `make demo` and checks that it wrote build/demo/response.png
and an f_-3dB inside the f3db_trimmed limits, then runs `make check` and prints signoff/pending.
On this machine (8 cores) the whole run took 1903 s on a clean clone of commit 90f07bb with an
empty HOME, and 2259 s and 2741 s on clean clones of 1cbd915 and 121eac0, which change documents
only: above the 30-minute aim, which stays open in signoff/pending (ci_time).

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
