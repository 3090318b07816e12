* asclowpass trim: pick the code at 1.2 V and 27 C, then hold it over supply and temperature
.include ../ip/asclowpass.spice
.include fixture.spice

vp inp_src mid dc 0 ac 0.5
vn inn_src mid dc 0 ac -0.5

.control
set wr_vecnames
set wr_singlescale
op
let vdd_corner = v(vdd)

* search at the nominal supply: every code, keep the one nearest 1 kHz
alterparam vdd = 1.2
let best_code = -1
let best_error = 1e30
let code_index = 0
while code_index < 16
  alterparam code = $&code_index
  reset
  ac dec 20 10 100k
  let f_search = -1
  meas ac gain_low find vdb(outp,outn) at=10
  let level = gain_low - 3.0103
  meas ac f_search when vdb(outp,outn)=$&level fall=1
  let error = abs(f_search - 1000)
  if error < best_error
    let best_error = error
    let best_code = code_index
  end
  let code_index = code_index + 1
end
let code = best_code
print code

* picked code over the supply range at 27 C
alterparam code = $&best_code
reset
ac dec 40 10 100k
wrdata trim_120.dat v(outp,outn)
alterparam vdd = 1.08
reset
ac dec 40 10 100k
wrdata trim_108.dat v(outp,outn)
alterparam vdd = 1.32
reset
ac dec 40 10 100k
wrdata trim_132.dat v(outp,outn)

* same code over temperature at the corner's supply; the supply current shows that each step took
alterparam vdd = $&vdd_corner
reset
op
let idd_27c_na = -i(vsup)*1e9
print idd_27c_na
ac dec 40 10 100k
wrdata trim_27c.dat v(outp,outn)
option temp=0
op
let idd_0c_na = -i(vsup)*1e9
print idd_0c_na
ac dec 40 10 100k
wrdata trim_0c.dat v(outp,outn)
option temp=70
op
let idd_70c_na = -i(vsup)*1e9
print idd_70c_na
ac dec 40 10 100k
wrdata trim_70c.dat v(outp,outn)
.endc
.end
