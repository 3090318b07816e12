* trim search, .control lines shared by every filter bench
* Every code at 1.2 V and 27 C, keeping the one nearest 1 kHz, as the trim is set at test. The
* run then goes back to the corner's supply and temperature at that code. Loop state lives in
* variables, because vectors die with each new plot, and reset brings back the corner's .temp,
* so the search sets 27 C again after each reset.
op
let vdd_op = v(vdd)
set vdd_corner = "$&vdd_op"

alterparam vdd = 1.2
set best_code = -1
set best_error = 1e30
foreach code_index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code_index
  reset
  option temp = 27
  ac dec 20 10 100k
  let gain_diff = db(v(outp) - v(outn))
  let f_search = -1
  meas ac gain_low find gain_diff at=10
  let level = gain_low - 3.0103
  meas ac f_search when gain_diff=$&level fall=1
  if $code_index = 0
    set f_code0 = "$&f_search"
  end
  if $code_index = 15
    set f_code15 = "$&f_search"
  end
  let error = abs(f_search - 1000)
  if f_search > 0
    if error < $best_error
      set best_error = "$&error"
      set best_code = $code_index
    end
  end
end
if $best_code < 0
  echo "error: no code gave a -3 dB crossing"
  quit 1
end

echo "code = $best_code"
echo "f_code0_hz = $f_code0"
echo "f_code15_hz = $f_code15"

* the supply current at 27 C against the corner's temperature, at 1.2 V and the picked code,
* shows that the search really ran at 27 C
alterparam code = $best_code
reset
option temp = 27
op
let idd_search_na = -i(vsup)*1e9
echo "idd_search_na = $&idd_search_na"
reset
op
let idd_corner_temp_na = -i(vsup)*1e9
echo "idd_corner_temp_na = $&idd_corner_temp_na"

alterparam vdd = $vdd_corner
reset
