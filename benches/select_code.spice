* the coarse code whose small-signal resonance at mid tune is nearest the band center, as a coarse calibration picks it
.control
let fbest = 0
let k = 0
set code_chosen = 0
set frequency_chosen = 0
while k < 4
  alterparam code = $&k
  reset
  alter vtune dc = 0.6
  op
  ac lin 401 1.6G 3.6G
  let b = imag(1/v(lp,ln))
  meas ac fres when b=0
  echo small-signal resonance of code $&k at mid tune: $&fres Hz
  if abs(fres - 2.44175e9) < abs(fbest - 2.44175e9)
    let fbest = fres
    set code_chosen = $&k
    set frequency_chosen = $&fres
  end
  let k = k + 1
end
echo code = $code_chosen
alterparam code = $code_chosen
reset
.endc
