* asclowpass model: input offsets of OTA copies under the kit's mismatch models
.include pins.spice

* bias from the IP's own blocks at the code
xref vdd 0 eni enb iref ptat_ref
xtrim vdd 0 en iref trim0 trim1 trim2 trim3 pb_ota pb_in pb_fix eni enb trim_mirror

* one differential sweep drives every copy; the model bench adds the copies and the sweep
.param vcm_in=0.4
vdiff vd 0 dc 0
vcmo cmo 0 dc {vcm_in}
epo inpo cmo vd 0 0.5
eno inno cmo vd 0 -0.5

.end
