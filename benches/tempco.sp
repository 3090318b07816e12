* asclowpass tempco: response from 0 to 70 C at the picked code and the corner's supply
.include ../ip/asclowpass.spice
.include fixture.spice

vp inp_src mid dc 0 ac 0.5
vn inn_src mid dc 0 ac -0.5

.control
set wr_vecnames
set wr_singlescale
.include pick_code.ctl

* the supply current at each step shows that the temperature took
foreach temp_c 0 10 20 27 30 40 50 60 70
  option temp = $temp_c
  op
  let idd_na = -i(vsup)*1e9
  echo "idd_{$temp_c}c_na = $&idd_na"
  ac dec 40 10 100k
  wrdata tempco_{$temp_c}.dat v(outp,outn)
end
.endc
.end
