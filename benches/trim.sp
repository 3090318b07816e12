* asclowpass trim: pick the code at 1.2 V and 27 C, then hold it over supply and temperature
.include ../ip/asclowpass.spice
.include fixture.spice

vp inp_src mid dc 0 ac 0.5
vn inn_src mid dc 0 ac -0.5

.control
set wr_vecnames
set wr_singlescale
op
let vdd_op = v(vdd)
set vdd_corner = "$&vdd_op"

* search at the nominal supply: every code, keep the one nearest 1 kHz
* Loop state lives in variables, because vectors die with each new plot.
alterparam vdd = 1.2
set best_code = -1
set best_error = 1e30
foreach code_index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code_index
  reset
  ac dec 20 10 100k
  let gain_diff = db(v(outp) - v(outn))
  let f_search = -1
  meas ac gain_low find gain_diff at=10
  let level = gain_low - 3.0103
  meas ac f_search when gain_diff=$&level fall=1
  let error = abs(f_search - 1000)
  if error < $best_error
    set best_error = "$&error"
    set best_code = $code_index
  end
end
echo code = $best_code

* picked code over the supply range at 27 C
alterparam code = $best_code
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
alterparam vdd = $vdd_corner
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
