* asclowpass bias: ptat_ref and trim_mirror at code 7, supply change and enable off
.include ../ip/ptat_ref.spice
.include ../ip/trim_mirror.spice

.param en_level=1

* block supply on its own source, so that idd is the two blocks alone
vsup vdd 0 {vdd}
vbench vbench 0 {vdd}

* enable and code 7 as CMOS levels through 1 kOhm
ven en_src 0 {en_level*vdd}
ren en_src en 1k
vt0 t0_src 0 {vdd}
vt1 t1_src 0 {vdd}
vt2 t2_src 0 {vdd}
vt3 t3_src 0 0
rt0 t0_src trim0 1k
rt1 t1_src trim1 1k
rt2 t2_src trim2 1k
rt3 t3_src trim3 1k

xref vdd 0 en iref_ref ptat_ref
viref iref iref_ref 0
xtrim vdd 0 iref trim0 trim1 trim2 trim3 pb_ota pb_in pb_fix trim_mirror

* one consumer copy of each master, drain held at 0.4 V
xcota ota_d pb_ota vbench vbench sg13_lv_pmos w=1u l=20u
xcin in_d pb_in vbench vbench sg13_lv_pmos w=1u l=20u
xcfix fix_d pb_fix vbench vbench sg13_lv_pmos w=1u l=20u
vota ota_d 0 0.4
vin in_d 0 0.4
vfix fix_d 0 0.4

.control
op
let vdd_corner = v(vdd)
let iref_na = i(viref)*1e9
let ib_na = i(vota)*1e9
let pb_in_ratio = i(vin)/i(vota)
let ib_fix_na = i(vfix)*1e9
let idd_na = -i(vsup)*1e9
echo "iref_na = $&iref_na"
echo "ib_na = $&ib_na"
echo "pb_in_ratio = $&pb_in_ratio"
echo "ib_fix_na = $&ib_fix_na"
echo "idd_na = $&idd_na"
* Vectors do not outlive their plot, so values carried across a reset are variables.
set ib_corner = $&ib_na
set vdd_corner = $&vdd_corner

* supply moved with the code held
alterparam vdd=1.08
reset
op
let ib_low = i(vota)*1e9
set ib_low = $&ib_low
alterparam vdd=1.32
reset
op
let ib_high = i(vota)*1e9
let change_low = abs($ib_low/$ib_corner - 1)
let change_high = abs(ib_high/$ib_corner - 1)
let ib_supply_pct = 100*(change_low*(change_low ge change_high) + change_high*(change_low lt change_high))
echo "ib_supply_pct = $&ib_supply_pct"

* enable low at the corner supply
alterparam vdd=$vdd_corner
alterparam en_level=0
reset
op
let idd_off_na = -i(vsup)*1e9
echo "idd_off_na = $&idd_off_na"
.endc
.end
