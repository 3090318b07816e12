* asclowpass trimleak: trim tree at code 0 against code 1, leak of the off binary units
.include ../ip/ptat_ref.spice
.include ../ip/trim_mirror.spice

.param bit0=0

vsup vdd 0 {vdd}
vbench vbench 0 {vdd}

* enable high, code 0 or 1 as CMOS levels through 1 kOhm
ven en_src 0 {vdd}
ren en_src en 1k
vt0 t0_src 0 {bit0*vdd}
vt1 t1_src 0 0
vt2 t2_src 0 0
vt3 t3_src 0 0
rt0 t0_src trim0 1k
rt1 t1_src trim1 1k
rt2 t2_src trim2 1k
rt3 t3_src trim3 1k

xref vdd 0 en iref ptat_ref
xtrim vdd 0 iref trim0 trim1 trim2 trim3 pb_ota pb_in pb_fix trim_mirror

* consumer copy of the PB_OTA master
xcota ota_d pb_ota vbench vbench sg13_lv_pmos w=1u l=20u
vota ota_d 0 0.4

.control
* Each unit's drain current is taken at its terminal: channel, gate-drain tunnelling,
* GIDL and drain junction (ids - igd + igidl - ijd for the PMOS model).
op
let i_code0_na = i(vota)*1e9
let leak0 = @n.xtrim.xb0.nsg13_lv_pmos[ids] - @n.xtrim.xb0.nsg13_lv_pmos[igd] + @n.xtrim.xb0.nsg13_lv_pmos[igidl] - @n.xtrim.xb0.nsg13_lv_pmos[ijd]
let leak1 = @n.xtrim.xb1.nsg13_lv_pmos[ids] - @n.xtrim.xb1.nsg13_lv_pmos[igd] + @n.xtrim.xb1.nsg13_lv_pmos[igidl] - @n.xtrim.xb1.nsg13_lv_pmos[ijd]
let leak2 = @n.xtrim.xb2.nsg13_lv_pmos[ids] - @n.xtrim.xb2.nsg13_lv_pmos[igd] + @n.xtrim.xb2.nsg13_lv_pmos[igidl] - @n.xtrim.xb2.nsg13_lv_pmos[ijd]
let leak3 = @n.xtrim.xb3.nsg13_lv_pmos[ids] - @n.xtrim.xb3.nsg13_lv_pmos[igd] + @n.xtrim.xb3.nsg13_lv_pmos[igidl] - @n.xtrim.xb3.nsg13_lv_pmos[ijd]
let leak_all = leak0 + leak1 + leak2 + leak3
echo "i_code0_na = $&i_code0_na"
* Vectors do not outlive their plot, so values carried across a reset are variables.
set i_code0 = $&i_code0_na
set leak_all = $&leak_all

alterparam bit0=1
reset
op
let unit_on = @n.xtrim.xb0.nsg13_lv_pmos[ids] - @n.xtrim.xb0.nsg13_lv_pmos[igd] + @n.xtrim.xb0.nsg13_lv_pmos[igidl] - @n.xtrim.xb0.nsg13_lv_pmos[ijd]
let i_unit_na = i(vota)*1e9 - $i_code0
let leak_pct = 100*$leak_all/unit_on
echo "i_unit_na = $&i_unit_na"
echo "leak_pct = $&leak_pct"
let leak_unit_pct = leak_pct/15
echo "leak_unit_pct = $&leak_unit_pct"
.endc
.end
