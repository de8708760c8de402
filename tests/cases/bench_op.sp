bench_pad operating-point bench
.param gain = 1

vdd vdd 0 {vdd}
vgain g 0 {gain}
xdut in out vdd 0 bench_pad

.control
op
* The corner low sits below this range on purpose, so that its runs fail inside the deck.
if v(vdd) < 1.1
  echo Error: supply below 1.1 V
  quit 1
end
let idd_ma = -1000 * vdd#branch
print idd_ma
let scaled_ma = idd_ma * v(g)
print scaled_ma
let vdd_v = v(vdd)
print vdd_v
.endc
.end
