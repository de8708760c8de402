@CELL@ operating-point bench
.param vtune = @TUNE@

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vpd pd 0 dc 0
vtune tune 0 {vtune}

* CELL
* RFIN and RFOUT are AC-coupled in use, so the fixture leaves them to the block's own bias.
xdut rfin rfout vdd 0 pd tune @CELL@

.control
* ENABLED
op
let idd_ma = -1000 * vdd#branch
print idd_ma

* POWERED DOWN
let pd_high = v(vdd)
alter vpd dc = $&pd_high
op
let idd_pd_ua = -1e6 * vdd#branch
print idd_pd_ua
.endc
.end
