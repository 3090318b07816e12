* trim search, .control lines shared by every filter bench
* The code nearest 1 kHz at 1.2 V and 27 C, as the trim is set at test. f_-3dB rises with the
* code, so codes 0 and 15 and then four halvings of the interval between them find it in six
* AC runs. The run then goes back to the corner's supply and temperature at that code. Loop
* state lives in variables, because vectors die with each new plot. The search sets each code
* by altering the DC levels of the TRIM sources, with no reset between steps, because a reset
* re-reads the kit's models and restarts the operating point from nothing (about 2 s a step).
op
let vdd_op = v(vdd)
set vdd_corner = "$&vdd_op"

* An operating point that fails falls back to a transient one, which reports the supply ramp's
* start (0 V). Stop there rather than run the rest of the bench without a supply.
if vdd_op < 0.5
  echo "error: the corner's operating point did not converge, VDD reads $vdd_corner V"
  quit 1
end

alterparam vdd = 1.2

* a fixed code from 0 to 15 skips the search
if fixed_code >= 0
  if fixed_code > 15
    echo "error: fixed_code must lie from 0 to 15"
    quit 1
  end
  if fixed_code ne floor(fixed_code)
    echo "error: fixed_code must be a whole number"
    quit 1
  end
  set best_code = "$&fixed_code"
  echo "code = $best_code"
else
  reset
  option temp = 27
  set low_code = 0
  set high_code = 15
  set step_index = 0
  repeat 6
    set code_index = -1
    if $step_index = 0
      set code_index = 0
    end
    if $step_index = 1
      set code_index = 15
    end
    if $step_index > 1
      let width = $high_code - $low_code
      if width > 1
        let middle = floor(($low_code + $high_code)/2)
        set code_index = "$&middle"
      end
    end

    if $code_index >= 0
      let level0 = 1.2*($code_index - 2*floor($code_index/2))
      let level1 = 1.2*(floor($code_index/2) - 2*floor($code_index/4))
      let level2 = 1.2*(floor($code_index/4) - 2*floor($code_index/8))
      let level3 = 1.2*floor($code_index/8)
      alter vt0 dc = $&level0
      alter vt1 dc = $&level1
      alter vt2 dc = $&level2
      alter vt3 dc = $&level3
      ac dec 20 10 30k
      let gain_diff = db(v(outp) - v(outn))
      let f_search = -1
      meas ac gain_low find gain_diff at=10
      let level = gain_low - 3.0103
      meas ac f_search when gain_diff=$&level fall=1
      set f_now = "$&f_search"
      echo "search: code $code_index f_search $f_now"

      if $step_index = 0
        set f_code0 = $f_now
        set f_low = $f_now
      end
      if $step_index = 1
        set f_code15 = $f_now
        set f_high = $f_now
      end
      if $step_index > 1
        if $f_now < 1000
          set low_code = $code_index
          set f_low = $f_now
        else
          set high_code = $code_index
          set f_high = $f_now
        end
      end
    end
    let step_next = $step_index + 1
    set step_index = "$&step_next"
  end

  * the nearer of the two codes around 1 kHz, or an end code when 1 kHz lies outside the range
  let error_low = abs($f_low - 1000)
  let error_high = abs($f_high - 1000)
  set best_code = -1
  if $f_low > 0
    set best_code = $low_code
  end
  if $f_high > 0
    if $f_low <= 0
      set best_code = $high_code
    end
    if error_high < error_low
      set best_code = $high_code
    end
  end
  if $f_code0 >= 1000
    set best_code = 0
  end
  if $f_code15 > 0
    if $f_code15 <= 1000
      set best_code = 15
    end
  end
  if $best_code < 0
    echo "error: no code gave a -3 dB crossing"
    quit 1
  end

  echo "code = $best_code"
  echo "f_code0_hz = $f_code0"
  echo "f_code15_hz = $f_code15"
end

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
