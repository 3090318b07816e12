* asclowpass trimleak: trim at code 0 against code 1, leak of the off trim units in each stage
.include ../ip/pin_input.spice
.include ../ip/ptat_ref.spice
.include ../ip/trim_mirror.spice

.param bit0=0 bit2=0

vsup vdd 0 {vdd}
vbench vbench 0 {vdd}

* enable high, code 0, 1 or 4 as CMOS levels through 1 kOhm
ven en_src 0 {vdd}
ren en_src en 1k
vt0 t0_src 0 {bit0*vdd}
vt1 t1_src 0 0
vt2 t2_src 0 {bit2*vdd}
vt3 t3_src 0 0
rt0 t0_src trim0 1k
rt1 t1_src trim1 1k
rt2 t2_src trim2 1k
rt3 t3_src trim3 1k

xref vdd 0 eni enb iref ptat_ref
xtrim vdd 0 en iref trim0 trim1 trim2 trim3 pb_ota pb_in pb_fix eni enb trim_mirror

* consumer copy of the PB_OTA master
xcota ota_d pb_ota vbench vbench sg13_lv_pmos w=1u l=20u
vota ota_d 0 0.4

.control
* Each unit's drain current is taken at its terminal: channel, gate-drain tunnelling,
* GIDL and drain junction (ids - igd + igidl - ijd for the PMOS model). An off array's
* leak is compared with one on unit of its own stage, whose current differs from stage
* to stage. TRIM2's units sit in the coarse diode and are off only with TRIM2 high, so
* they are read at code 4.
op
let i_code0_na = i(vota)*1e9
let leak_fine = @n.xtrim.xb0.nsg13_lv_pmos[ids] - @n.xtrim.xb0.nsg13_lv_pmos[igd] + @n.xtrim.xb0.nsg13_lv_pmos[igidl] - @n.xtrim.xb0.nsg13_lv_pmos[ijd] + @n.xtrim.xb1.nsg13_lv_pmos[ids] - @n.xtrim.xb1.nsg13_lv_pmos[igd] + @n.xtrim.xb1.nsg13_lv_pmos[igidl] - @n.xtrim.xb1.nsg13_lv_pmos[ijd]
let leak_trim3 = @n.xtrim.xb3.nsg13_lv_pmos[ids] - @n.xtrim.xb3.nsg13_lv_pmos[igd] + @n.xtrim.xb3.nsg13_lv_pmos[igidl] - @n.xtrim.xb3.nsg13_lv_pmos[ijd]
let unit_fine = @n.xtrim.xmt.nsg13_lv_pmos[ids]/20
let unit_coarse = @n.xtrim.xu2.nsg13_lv_pmos[ids]/21
let fine_pct = 100*leak_fine/3/unit_fine
let trim3_pct = 100*leak_trim3/10/unit_coarse
echo "i_code0_na = $&i_code0_na"
echo "fine_pct = $&fine_pct"
echo "trim3_pct = $&trim3_pct"
* Vectors do not outlive their plot, so values carried across a reset are variables.
set i_code0 = $&i_code0_na
set fine_pct = $&fine_pct
set trim3_pct = $&trim3_pct

* code 4, TRIM2's diode units off
alterparam bit2=1
reset
op
let leak_trim2 = @n.xtrim.xb2.nsg13_lv_pmos[ids] - @n.xtrim.xb2.nsg13_lv_pmos[igd] + @n.xtrim.xb2.nsg13_lv_pmos[igidl] - @n.xtrim.xb2.nsg13_lv_pmos[ijd]
let unit_diode = @n.xtrim.xd2.nsg13_lv_pmos[ids]/14
let trim2_pct = 100*leak_trim2/3/unit_diode
echo "trim2_pct = $&trim2_pct"
let leak_unit_pct = $fine_pct
if trim2_pct > leak_unit_pct
  let leak_unit_pct = trim2_pct
end
if $trim3_pct > leak_unit_pct
  let leak_unit_pct = $trim3_pct
end
echo "leak_unit_pct = $&leak_unit_pct"

* one fine unit on, measured at the PB_OTA copy
alterparam bit2=0
alterparam bit0=1
reset
op
let i_unit_na = i(vota)*1e9 - $i_code0
echo "i_unit_na = $&i_unit_na"
.endc
.end
