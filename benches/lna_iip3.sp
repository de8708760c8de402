@CELL@ two-tone intercept bench
.param vtune = @TUNE@
.param amp1 = 0
.param amp2 = 0

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vpd pd 0 dc 0
vtune tune 0 {vtune}

* PORTS
* Each tone is an EMF behind the source resistance, so its available power is amp^2 / (8 Z0).
vtone1 drive mid dc 0 sin(0 {amp1} @F1@)
vtone2 mid 0 dc 0 sin(0 {amp2} @F2@)
rsource drive port1 @Z0@
cblock1 port1 rfin 1m
cblock2 rfout port2 1m
rload port2 0 @Z0@
cload rfout 0 @CLOAD@

* CELL
xdut rfin rfout vdd 0 pd tune @CELL@
* The well diode is placed on the block's inner net by its flattened name, so the block's
* netlist, which LVS compares, stays without it.
xwell xdut.@AI_P_NET@ vdd 0 xdut.@AI_IBIAS_NET@ @AI_WELL@

.control
* WELL DIODE ON P
* A name missing from the circuit leaves 1e30 in place, because a failed let assigns nothing.
* On P the diode node and the gate of M1 are one node, and 0.5 mV covers J1's 0.25 mA over 2 ohm of extracted wiring (studies/well_node.tcl).
op
let well_tolerance = 0.5e-3
let well_v = 1e30
let well_v = v(xdut.@AI_P_NET@)
let vgs_m1 = 1e30
let vgs_m1 = @n.xdut.@AI_INSTANCE@.xm1.nsg13_lv_nmos[vgs]
if well_v > 1e29
  echo Error: the well diode node xdut.@AI_P_NET@ is not in the circuit
  quit 1
end
if vgs_m1 > 1e29
  echo Error: M1 of the active inductor xdut.@AI_INSTANCE@.xm1 is not in the circuit
  quit 1
end
if abs(well_v - vgs_m1) > well_tolerance
  echo Error: the well diode node xdut.@AI_P_NET@ sits at $&well_v V and not within $&well_tolerance V of the VGS of M1 of $&vgs_m1 V
  quit 1
end
echo well: the diode node xdut.@AI_P_NET@ sits at $&well_v V against the VGS of M1 of $&vgs_m1 V
* The op's plot is dropped, so that the deck's own vectors stay in const as before.
set well_plot = $curplot
setplot const
destroy $well_plot

save port2

* TONES AND WINDOWS
* The window is one period of the tone spacing, so both tones and both third-order products
* fall on its bins and a rectangular window leaks nothing between them.
let f1 = @F1@
let f2 = @F2@
let z0 = @Z0@
if f2 <= f1
  echo Error: the second tone must lie above the first
  quit 1
end
let window = 1 / (f2 - f1)
let harmonic = f1 * window
if abs(harmonic - floor(harmonic + 0.5)) > 1e-6
  echo Error: the tones must be whole multiples of their spacing
  quit 1
end
let f3_low = 2 * f1 - f2
let f3_high = 2 * f2 - f1
if f3_low <= 0
  echo Error: the lower third-order product must lie above 0 Hz
  quit 1
end

* 128 points a period of the highest product keep the integration error 120 dB under the
* tones, and 20 ns lets the fixture settle after they start. One tone needs only its fundamental.
let settle = 20e-9
let step = window / ceil(window * f3_high * 128)
let stop = settle + window
let single_window = ceil(f1 * 10e-9) / f1
let single_step = single_window / ceil(single_window * f1 * 32)
let single_stop = settle + single_window

* Available power of each tone in dBm
set pins = ( -50 )
let pin = -40
while pin <= 10
  set pins = ( $pins $&pin )
  let pin = pin + 2
end

* 1 DB COMPRESSION, ONE TONE
* Output power at f1 in dBm over the window. Bias nodes still drifting would leak into every
* bin, so the ramp between the window's end values is taken out first; every periodic part of
* the output has equal end values and is left whole.
set have_reference = 0
set have_last = 0
set found = 0
foreach pin $pins
  let e = sqrt(8 * z0 * 1e-3 * 10^($pin / 10))
  alterparam amp1 = $&e
  alterparam amp2 = 0
  reset
  tran $&single_step $&single_stop $&settle $&single_step
  linearize v(port2)
  let t = time - time[0]
  let v = v(port2)
  let keep = t lt (t[length(t) - 1] - 0.5 * single_step)
  let count = mean(keep)
  let last = length(t) - 1
  let drift = (v[last] - v[0]) / t[last]
  let v = keep * (v - drift * t)
  let re = 2 * mean(v * cos(2 * pi * f1 * t)) / count
  let im = 2 * mean(v * sin(2 * pi * f1 * t)) / count
  let gain = 10 * log10((re^2 + im^2) / (2 * z0) / 1e-3) - $pin
  if $have_reference eq 0
    set gain_reference = "$&gain"
    set have_reference = 1
  else
    if gain < $gain_reference - 1
      if $have_last eq 0
        echo Error: the gain at -40 dBm is already 1 dB under its value at -50 dBm
        quit 1
      end
      let share = ($gain_last - ($gain_reference - 1)) / ($gain_last - gain)
      let compression = $pin_last + share * ($pin - $pin_last)
      set p1db = "$&compression"
      set found = 1
      break
    end
    set pin_last = $pin
    set gain_last = "$&gain"
    set have_last = 1
  end
  destroy all
end
if $found eq 0
  echo Error: the gain has not fallen by 1 dB up to +10 dBm
  quit 1
end

* TWO TONES
* Each tone 26 dB below the compression point keeps the pair well over 20 dB below it, and a second
* pair 6 dB lower gives the products' slope. At 23 dB the LNA's products still carry a higher-order
* share, which moved the slope to 3.5 at the fast corner.
let pin_high = $p1db - 26
let pin_low = pin_high - 6
set pin_high = "$&pin_high"
set pin_low = "$&pin_low"
set level = high
foreach pin $pin_high $pin_low
  let e = sqrt(8 * z0 * 1e-3 * 10^($pin / 10))
  alterparam amp1 = $&e
  alterparam amp2 = $&e
  reset
  tran $&step $&stop $&settle $&step
  linearize v(port2)
  let t = time - time[0]
  let v = v(port2)
  let keep = t lt (t[length(t) - 1] - 0.5 * step)
  let count = mean(keep)
  let last = length(t) - 1
  let drift = (v[last] - v[0]) / t[last]
  let v = keep * (v - drift * t)
  foreach tone f1 f2 f3_low f3_high
    let re = 2 * mean(v * cos(2 * pi * {$tone} * t)) / count
    let im = 2 * mean(v * sin(2 * pi * {$tone} * t)) / count
    let power = 10 * log10((re^2 + im^2) / (2 * z0) / 1e-3 + 1e-30)
    set {$tone}_{$level} = "$&power"
  end
  destroy all
  set level = low
end

* INTERCEPTS AND SLOPES
* Each product is referred to its neighbouring tone, and the worse side is the block's figure.
let iip3_low_dbm = $pin_high + ($f1_high - $f3_low_high) / 2
let iip3_high_dbm = $pin_high + ($f2_high - $f3_high_high) / 2
let im3_slope_low = ($f3_low_high - $f3_low_low) / ($pin_high - $pin_low)
let im3_slope_high = ($f3_high_high - $f3_high_low) / ($pin_high - $pin_low)
if im3_slope_low < 2.5 or im3_slope_low > 3.5
  echo Error: the lower product rises by $&im3_slope_low dB for each dB of input at $pin_high dBm and not by about 3
  quit 1
end
if im3_slope_high < 2.5 or im3_slope_high > 3.5
  echo Error: the upper product rises by $&im3_slope_high dB for each dB of input at $pin_high dBm and not by about 3
  quit 1
end
let iip3_dbm = iip3_high_dbm
if iip3_low_dbm < iip3_high_dbm
  let iip3_dbm = iip3_low_dbm
end
let p1db_dbm = $p1db
let pin_dbm = $pin_high
print p1db_dbm pin_dbm iip3_low_dbm iip3_high_dbm iip3_dbm im3_slope_low im3_slope_high
.endc
.end
