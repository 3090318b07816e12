# asclowpass

asclowpass is a 1 kHz second-order Gm-C low-pass filter for the vibration and strain channels of a
condition-monitoring chip, where it sits ahead of a slow ADC. It is built on IHP SG13G2 with the
sg13_lv devices and runs from 1.08 to 1.32 V on about 0.42 uA. Its four transconductors are the
bulk-driven modified symmetrical OTA with composite transistors in weak inversion from E. D. C.
Cotrim's thesis, "An ultra-low-voltage, ultra-low-power CMOS transconductance amplifier for
low-frequency Gm-C applications" (title translated from Portuguese, Federal University of Itajuba,
2011), ported from a 0.35 um n-well process.

Every block is a hand-written transistor-level schematic, and the OTA is also drawn
(tools/layout/ota.py) and extracted, so the filter's figures below come from the schematic with
the four OTAs replaced by the extracted cell. The Python model and the datasheet are not built yet
(see signoff/pending).

## Block diagram

```
            TRIM[3:0]          EN
               |                |
         +-----v-------+   +----v-----+
         | trim_mirror |<--| ptat_ref |   IREF: PTAT current
         +--+-----+--+-+   +----------+
      PB_IN |     |  | PB_FIX (CMFBs, buffer)
            | PB_OTA
 INP/INN +--v--+  X  +-----+  Y  +-----------+
 -10k--->| G1  |--+--| G2  |--+--| sf_buffer |--> OUTP/OUTN (2 pF each)
         +-----+  |  +-----+  |  +-----------+
            C1 ===+     C2 ===+      (cap_cmim, floating halves and grounded parts)
         +-----+  |  +-----+  |
         | G3  |<-+--| G4  |<-+      G3: Y -> X, G4: Y -> Y, both inverting
         +-----+     +-----+
     cmfb on X steers G1 and G3's output sources, cmfb on Y those of G2 and G4
```

With equal G and floating caps, H(s) = G1 G2 / (C1 C2 s^2 + C1 G4 s + G2 G3), so C1 = 2 C2 gives a
Butterworth response and the DC gain is G1/G3. G1's inputs sit at VDD/2 and those of G2 to G4 at
the 0.40 V internal common mode, where the bulk-driven pair gives more g_mb per ampere, so G1 is fed
from PB_IN with 1.077 times the trimmed current. The four OTAs are one identical cell.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | differential signal around VDD/2, through 10 kOhm source resistors |
| OUTP, OUTN | output | filtered differential output, 0.55 to 0.75 V common mode over the corners (row output_cm_corners), 2 pF sampling load each |
| VCM | input | internal common-mode reference, 0.40 V from the bench |
| EN | input | CMOS level, high runs the filter; low stops the reference, clamps the bias masters to VDD and leaves only leakage (table below) |
| TRIM3..TRIM0 | input | static CMOS levels, bias trim code 0 to 15, I_B = I_ref (19 + code[1:0])/20 (21 + 10 TRIM3)/(17 - 3 TRIM2) (13/11) |

## Results

Every row of the specification at each corner. The OTA is the extracted layout (parasitics "c")
and the other four blocks are transistor-level schematics. The run is `signoff run
signoff/asclowpass.toml`, whole, inside `.ci/run` on a clean clone of the commit that carries
this table (ngspice 45, SG13G2 models from PDK_ROOT). Its verdict is SIGNOFF OPEN: every locked
row is met except model_agreement, whose bench does not exist yet, and two of the project's own
rows stand open in signoff/pending (trim_code_range and bias_supply, below).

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
| model_agreement | at most 5% | none | none | none | none | none | open |

f3db_trimmed is the -3 dB frequency furthest from 1 kHz over 1.08, 1.2 and 1.32 V at 27 C, with
the code picked at 1.2 V and then held. The stretch rows gate nothing. noise_200uv misses at ff
(208.7 uVrms), and the item stands in signoff/pending.

The project's own rows, which keep the design-review cases (doc/design_review.rst), from the same
run:

| row | limit | tt | ss | ff | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| pair_saturation: V_S - V_D of the pair | at least 118 mV | 213 mV | 282 mV | 128 mV | 283 mV | 128 mV |
| g1_g3_match: G1 against G3 | within 0.3 dB | -0.12 dB | +0.09 dB | -0.19 dB | +0.07 dB | -0.18 dB |
| trim_unit_leak: off trim unit against an on unit | at most 1% | 0.03% | 0.004% | 0.69% | 0.004% | 0.88% |
| trim_step: largest step between codes | at most 5.5% | 5.25% | 5.27% | 5.07% | 5.27% | 5.16% |
| trim_monotonic: I_B rises with every code | 1 | 1 | 1 | 1 | 1 | 1 |
| trim_code_range: picked code | 2 to 13 | 7 | 11 | 4 | 1 (open) | 14 (open) |
| bias_supply: I_B from 1.08 to 1.32 V, code held | at most 1% | 0.23% | 0.39% | 0.93% | 0.41% | 1.15% (open) |
| buffer_headroom: across the buffer's source | at least 150 mV | 506 mV | 321 mV | 711 mV | 314 mV | 720 mV |
| enable_off_current: EN low, whole IP | at most 10 nA | 0.73 nA | 0.20 nA | 7.64 nA | 0.19 nA | 7.53 nA |
| enable_resettle: EN high again, to 1% | at most 5 ms | 1.26 ms | 1.41 ms | 1.13 ms | 1.43 ms | 1.14 ms |
| enable_restart_current: supply current after restart | within 2% | 0.017% | 0.004% | 0.028% | 0.004% | 0.025% |
| output_cm_corners: output common mode, inputs at rest | 0.5 to 0.85 V | 0.665 V | 0.717 V | 0.593 V | 0.748 V | 0.555 V |
| cm_step: overshoot after a 20 mV VCM step | at most 10% | 1.26% | | | | |

Start-up over other ramps and enable timings (rows startup_ramps and startup_enable_timing, at
most 20 ms from the start of the ramp):

| case | ss | ff |
|---|---|---|
| 10 us ramp | 1.56 ms | 1.25 ms |
| 10 ms ramp | 11.55 ms | 11.24 ms |
| 10 ms ramp, EN rising at 5 ms (half the supply) | 9.81 ms | 9.87 ms |
| 10 ms ramp, EN rising at 11 ms | 12.54 ms | 12.24 ms |

trim_code_range asks for two spare codes at each end. At the passive crossings f_-3dB at code 0
is 951 Hz (ss_bcs) and at code 15 is 1049 Hz (ff_wcs), so both ends keep about 10% of f_-3dB to
the window's edges, but the four bits with steps of at most 5.5% cannot also leave two spare
codes (doc/design_notes.rst, Trim range short of two spare codes). bias_supply misses at ff_wcs
and 70 C, while the locked f3db_trimmed holds over the same supply range there.

### Mismatch

Fixed-seed mismatch samples from the same run, each at the code that its own search picked:

| row | corner | samples | limit | worst | spread (min to max, sigma) |
|---|---|---|---|---|---|
| f3db_trimmed_mismatch | ss | 12 | 950 to 1050 Hz | 1012.8 Hz | 979.6 to 1012.8 Hz, 11.7 Hz (codes 10 to 12) |
| f3db_trimmed_mismatch | ff | 12 | 950 to 1050 Hz | 1025.0 Hz | 980.0 to 1025.0 Hz, 16.9 Hz (codes 4 to 5) |
| f3db_trimmed_mismatch | ss_bcs | 12 | 950 to 1050 Hz | 1024.9 Hz | 979.2 to 1024.9 Hz, 17.2 Hz (codes 0 to 2) |
| f3db_trimmed_mismatch | ff_wcs | 12 | 950 to 1050 Hz | 1018.7 Hz | 981.2 to 1018.7 Hz, 15.0 Hz (codes 13 to 15) |
| thd_mismatch (60 mVpp) | tt | 10 | at most 1% | 0.121% | 0.073 to 0.121%, 0.017% |
| output_cm | ss | 10 | 0.5 to 0.85 V | 0.723 V | 0.710 to 0.723 V, 5.2 mV |
| buffer_headroom_mismatch | ss | 10 | at least 150 mV | 319.1 mV | 319.1 to 322.0 mV, 0.9 mV |
| cmfb_stability_mismatch | ff | 10 | at least 45 deg | 66.4 deg | 66.4 to 67.7 deg, 0.4 deg |
| cmfb_stability_mismatch | ff_wcs | 10 | at least 45 deg | 70.7 deg | 70.7 to 73.8 deg, 1.0 deg |
| startup_mismatch | ss | 10 | at most 20 ms | 2.63 ms | 2.50 to 2.63 ms, 0.04 ms |
| offset (locked) | tt | 30 | sigma at most 20 mV | 7.80 mV sigma | |

### Enable

With EN low the whole IP draws only leakage. The enable bench starts the IP at its picked code,
holds EN low for 5 ms once the output has settled, and averages the supply current over the last
2 ms of that window (transient, same run):

| corner | tt | ss | ff | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| supply current, EN high | 441.7 nA | 425.5 nA | 483.6 nA | 388.4 nA | 538.5 nA |
| supply current, EN low | 0.73 nA | 0.20 nA | 7.64 nA | 0.19 nA | 7.53 nA |

The EN-low figures come from a transient, because an operating point with EN low converges only
through ngspice's transient fallback.

### Crossings

`make crossings` runs the block benches and the filter's lowpass, trim, noise and startup once,
outside CI, at the crossings that the specification's ranges allow, and the drawn OTA's ota_cell
bench on its extracted netlist. doc/crossings.md holds every figure of that run (on the code of the
commit that carries this table). The rows there:

| figure | ss, 1.32 V, 0 C, wcs | ff, 1.08 V, 70 C, bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|
| picked code | 11 | 4 | 1 | 14 |
| f_-3dB at code 0 / 15 | 622 / 1208 Hz | 819 / 1586 Hz | 951 / 1828 Hz | 536 / 1049 Hz |
| f3db_trimmed (27 C, 1.08 to 1.32 V) | 1017.3 Hz | 976.3 Hz | 997.3 Hz | 1010.1 Hz |
| f3db_drift (0 to 70 C) | 3.00% | 0.58% | 2.80% | 1.48% |
| pass gain of a 100 Hz tone | -0.33 dB | +0.29 dB | +0.12 dB | -0.14 dB |
| stopband, 10 kHz against 100 Hz | 42.5 dB | 43.4 dB | 43.4 dB | 42.5 dB |
| noise, 1 Hz to 1 kHz | 170.7 uVrms | 209.2 uVrms | 189.2 uVrms | 188.4 uVrms |
| bias_supply | 0.39% | 0.94% | 0.41% | 1.15% |
| buffer_headroom | 561 mV | 471 mV | 314 mV | 719 mV |
| pair_saturation | 282 mV | 128 mV | 283 mV | 128 mV |
| g1_g3_match | -0.27 dB | +0.17 dB | +0.07 dB | -0.18 dB |
| cm_step overshoot | 0.32% | 2.66% | 1.88% | 0.63% |
| startup, 1 ms ramp | 2.43 ms | 2.28 ms | 2.54 ms | 2.20 ms |
| g_ota of the extracted OTA, code 7 | 33.47 nS | 36.61 nS | 41.28 nS | 30.08 nS |

Every row met there except three figures already open: trim_code_range and bias_supply, the
stretch noise_200uv at ff, 1.08 V, 70 C (209.2 uVrms), and g_ota at ss_bcs (41.28 nS) and
ff_wcs (30.08 nS) against a window set around the three locked corners (the schematic reads
41.42 and 30.21 nS there).

### Drawn OTA

![OTA layout](doc/ota_layout.png)

The OTA is one flat cell of 63.6 by 259.9 um (16,528 um^2), drawn by tools/layout/ota.py with
gdstk (doc/design_notes.rst, OTA layout). `signoff run signoff/ota.toml` inside the same CI run
gives SIGNOFF PASS: no error in the kit's KLayout DRC deck, an LVS match, 369.6 fF of extracted
wiring capacitance, and the planted fault (the pair's split wells drawn as one) fails LVS. Its
own rows:

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| g_ota: extracted OTA at code 7 | 31.5 to 39.3 nS | 35.82 nS | 33.36 nS | 36.89 nS |
| tie_distance: N+ outside a well to a substrate tie (LU.b) | at most 20 um | 11.3 um | | |
| wide_spacing: space beside wide metal below the kit's rule | 0 | 0 | | |

The schematic OTA gives 35.93, 33.49 and 37.05 nS (`signoff sim signoff/ota.toml ota_cell
--schematic`), so extraction lowers g by 0.3 to 0.4%. The extracted netlist carries no n-well
junction capacitance, so the filter adds it at X, Y and the input from the drawn well size
(89 fF an input at 0.40 V).

The frequency response at typical, from `make demo` on the commit that carries this table (all
blocks on the schematic, OTA not extracted, tt, 1.2 V, 27 C, code 7):

![frequency response](doc/response.png)

## Blocks

| block | file | job | current at tt, code 7 (block bench) |
|---|---|---|---|
| ptat_ref | ip/ptat_ref.spice | PMOS beta multiplier on rppd (about 2.9 MOhm) with start-up, enable switches and clamp | 107 nA with trim_mirror |
| trim_mirror | ip/trim_mirror.spice | fine stage (19 + code[1:0] units), coarse stage (TRIM2 in the diode, TRIM3 at the output), masters PB_OTA, PB_IN and PB_FIX with EN clamps | (with ptat_ref) |
| ota | ip/ota.spice, tools/layout/ota.py | bulk-driven pair (10/30 um in split wells, ABBA), composite loads with level shifters, split output sources | 66.4 nA each |
| cmfb | ip/cmfb.spice | NMOS differential-difference sense into the CMC diode | about 15 nA each |
| sf_buffer | ip/sf_buffer.spice | two PMOS followers, each in its own n-well | 39.6 nA |
| asclowpass | ip/asclowpass.spice | the instances, the integrating cap_cmim and the pair wells' junction capacitance | 0.442 uA in all (current bench), 0.39 to 0.54 uA over the corners (enable bench, EN high) |

The port changes three things against the thesis. SG13G2's thin oxide makes the body factor small,
so the pair gives g_mb/(g_m + g_mb + g_ds) of about 0.15 (tools/gmid/pair.txt) and the caps and
currents were sized from the kit's own tables. The OTA is fully differential, with PMOS output
sources that the CMFB steers in place of the thesis's PMOS composite mirror, and only about a third
of each source is steered so that the CMC node stays fast. lv NMOS leak nA at V_GS = 0, so every
device that stands off in a bias path is PMOS.

## Use

The project needs these tools on the machine: ngspice 45 with OSDI, the IHP SG13G2 kit under
PDK_ROOT (models compiled for ngspice), Python 3 with numpy, scipy, matplotlib, pytest, gdstk and
the klayout module (requirements.txt), and `signoff`, the sign-off command installed on this
machine, which also runs KLayout DRC, Magic and netgen for the drawn OTA. Only a verdict
of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failure is on the open
list, signoff/pending.

| command | what it does |
|---|---|
| `make check` | the test command: pytest, then `signoff run` whole on each configuration in signoff/ |
| `make layout` | draws the OTA into build/layout/ota.gds (`make layout-png` renews doc/ota_layout.png) |
| `make crossings` | block and filter benches at the crossings, outside CI, into build/crossings (about 6 minutes) |
| `make demo` | runs the filter alone at typical and writes build/demo/response.png |
| `make sim BENCH=trim CORNER=ss` | one bench at one corner |
| `make review` | the block benches of the design review at every corner |
| `make noise-split` | each device's share of the output noise at tt |
| `make tables` | rebuilds the gm/ID tables into build/gmid (`make gmid` renews tools/gmid) |

`.ci/run` installs what it uses, builds the OTA layout, runs `make check` and prints signoff/pending. On this machine (8
cores) the whole run took 763 s on a clean clone, with an empty HOME.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one subcircuit a block, hand-written, with the reason for each size beside the device |
| benches/ | plain ngspice testbenches, one a row group, and the shared pins and fixture |
| asclowpass/ | measure.py (-3 dB frequency, tones, THD, settling, worst case) and the benches' post scripts |
| tools/ | the gm/ID sweep (gmid.sp, gmid.py and its output in tools/gmid/), the OTA layout script and our own rule script (tools/layout/), the crossings run, the demo and the noise split |
| tests/ | pytest cases for measure.py, the post scripts and the rule script, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (asclowpass.toml for the filter, ota.toml for the drawn OTA), the copy of the locked limits and the open items |
| doc/ | design review, design notes, changes to the plan, the crossings table and plots |
