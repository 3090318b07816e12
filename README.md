# asclowpass

asclowpass is a 1 kHz second-order Gm-C low-pass filter for the vibration and strain channels of a
condition-monitoring chip, where it sits ahead of a slow ADC. It is built on IHP SG13G2 with the
sg13_lv devices and runs from 1.08 to 1.32 V on about 0.42 uA. Its four transconductors are the
bulk-driven modified symmetrical OTA with composite transistors in weak inversion from E. D. C.
Cotrim's thesis, "An ultra-low-voltage, ultra-low-power CMOS transconductance amplifier for
low-frequency Gm-C applications" (title translated from Portuguese, Federal University of Itajuba,
2011), ported from a 0.35 um n-well process.

This is the first cut: every block is a hand-written transistor-level schematic, and every figure
below comes from simulating those schematics. The OTA layout, the Python model and the datasheet
are not built yet (see signoff/pending).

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
| OUTP, OUTN | output | filtered differential output, about 0.58 to 0.74 V common mode, 2 pF sampling load each |
| VCM | input | internal common-mode reference, 0.40 V from the bench |
| EN | input | CMOS level, high runs the filter, low stops the reference at zero current |
| TRIM3..TRIM0 | input | static CMOS levels, bias trim code 0 to 15, I_B = I_u (14 + code) |

## Results

Every row of the specification at each corner, from the schematic (all five blocks simulated as
transistor-level SPICE, no layout extracted). The run is `signoff run signoff/asclowpass.toml`,
whole, inside `.ci/run` on a clean clone of the commit that carries this table (ngspice 45, SG13G2
models from PDK_ROOT). Its verdict is SIGNOFF OPEN: every row is met except model_agreement, whose
bench does not exist yet.

| row | limit | tt (1.2 V, 27 C) | ss (1.08 V, 0 C, wcs) | ff (1.32 V, 70 C, bcs) | status | source |
|---|---|---|---|---|---|---|
| function_tt: gain of a 100 Hz tone | -1 to +1 dB | -0.10 dB | | | met | schematic |
| function: gain of a 100 Hz tone | -1 to +1 dB | -0.10 dB | +0.07 dB | -0.11 dB | met | schematic |
| stopband: 10 kHz against 100 Hz | at least 30 dB | 42.4 dB | 45.6 dB | 39.4 dB | met | schematic |
| f3db_trimmed: -3 dB frequency at 27 C, picked code | 950 to 1050 Hz | 994.0 Hz (code 7) | 994.6 Hz (code 11) | 1023.2 Hz (code 4) | met | schematic OTA, not extracted |
| f3db_drift: 0 to 70 C at the 27 C code | at most 10% | 2.37% | 2.68% | 1.58% | met | schematic |
| thd: 60 mVpp at 250 Hz | at most 1% | 0.050% | 0.071% | 0.036% | met | schematic |
| thd_100mvpp (stretch) | at most 1% | 0.138% | 0.197% | 0.099% | met | schematic |
| noise: 1 Hz to 1 kHz | at most 300 uVrms | 184.9 uVrms | 184.4 uVrms | 189.1 uVrms | met | schematic |
| noise_200uv (stretch) | at most 200 uVrms | 184.9 uVrms | 184.4 uVrms | 189.1 uVrms | met | schematic |
| offset: sigma, 30 fixed-seed samples | at most 20 mV | 8.36 mV | | | met | schematic |
| supply_current: 1.2 V, 27 C | at most 0.6 uA | 0.424 uA | | | met | schematic |
| startup: ramp to 1% settling | at most 20 ms | 2.36 ms | 2.76 ms | 1.89 ms | met | schematic |
| cmfb_stability: worse CM loop | at least 45 deg | 70.2 deg | 72.2 deg | 67.1 deg | met | schematic |
| model_agreement | at most 5% | none | none | none | open | model not built |

f3db_trimmed is the -3 dB frequency furthest from 1 kHz over 1.08, 1.2 and 1.32 V, with the code
picked at 1.2 V and 27 C and then held. The specification asks for it with the OTA extracted, which
waits for the OTA layout. The stretch rows gate nothing.

The project's own rows, which keep the design-review cases (doc/design_review.rst), from the same
run:

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| pair_saturation: V_S - V_D of the pair | at least 118 mV | 214 mV | 283 mV | 130 mV |
| g1_g3_match: G1 against G3 | within 0.3 dB | -0.12 dB | +0.09 dB | -0.21 dB |
| trim_unit_leak: off trim unit against an on unit | at most 1% | 0.03% | 0.003% | 0.70% |
| bias_supply: I_B from 1.08 to 1.32 V, code held | at most 1% | 0.17% | 0.37% | 0.73% |
| buffer_headroom: across the buffer's source | at least 150 mV | 506 mV | 321 mV | 708 mV |
| cm_step: overshoot after a 20 mV VCM step | at most 10% | 1.27% | | |

The frequency response at typical, from `make demo` (schematic, tt, 1.2 V, 27 C, code 7):

![frequency response](doc/response.png)

## Blocks

| block | file | job | current at tt |
|---|---|---|---|
| ptat_ref | ip/ptat_ref.spice | PMOS beta multiplier on rppd (2.72 MOhm) with start-up and enable | 27 nA with its output |
| trim_mirror | ip/trim_mirror.spice | 14 + code units of 0.71 nA, masters PB_OTA, PB_IN and PB_FIX | 58 nA with the masters |
| ota | ip/ota.spice | bulk-driven pair (10/30 um in own wells), composite loads with level shifters, split output sources | 67.5 nA each |
| cmfb | ip/cmfb.spice | NMOS differential-difference sense into the CMC diode | 13.7 nA each |
| sf_buffer | ip/sf_buffer.spice | two PMOS followers, each in its own n-well | 40 nA |
| asclowpass | ip/asclowpass.spice | the instances and the integrating cap_cmim | 0.424 uA in all |

The port changes three things against the thesis. SG13G2's thin oxide makes the body factor small,
so the pair gives g_mb/(g_m + g_mb + g_ds) of about 0.15 (tools/gmid/pair.txt) and the caps and
currents were sized from the kit's own tables. The OTA is fully differential, with PMOS output
sources that the CMFB steers in place of the thesis's PMOS composite mirror, and only about a third
of each source is steered so that the CMC node stays fast. lv NMOS leak nA at V_GS = 0, so every
device that stands off in a bias path is PMOS.

## Use

The project needs these tools on the machine: ngspice 45 with OSDI, the IHP SG13G2 kit under
PDK_ROOT (models compiled for ngspice), Python 3 with numpy, scipy, matplotlib and pytest
(requirements.txt), and `signoff`, the sign-off command installed on this machine. Only a verdict
of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that every failure is on the open
list, signoff/pending.

| command | what it does |
|---|---|
| `make check` | the test command: pytest, then `signoff run` whole on each configuration in signoff/ |
| `make demo` | runs the filter alone at typical and writes build/demo/response.png |
| `make sim BENCH=trim CORNER=ss` | one bench at one corner |
| `make review` | the block benches of the design review at every corner |
| `make noise-split` | each device's share of the output noise at tt |
| `make tables` | rebuilds the gm/ID tables into build/gmid (`make gmid` renews tools/gmid) |

`.ci/run` installs what it uses, runs `make check` and prints signoff/pending. On this machine (8
cores) the whole run took 111 s.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one subcircuit a block, hand-written, with the reason for each size beside the device |
| benches/ | plain ngspice testbenches, one a row group, and the shared pins and fixture |
| asclowpass/ | measure.py (-3 dB frequency, tones, THD, settling, worst case) and the benches' post scripts |
| tools/ | the gm/ID sweep (gmid.sp, gmid.py and its output in tools/gmid/), the demo and the noise split |
| tests/ | pytest cases for measure.py, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the copy of the locked limits and the open items |
| doc/ | design review, design notes and plots |
