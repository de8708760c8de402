@CELL@ wake-up bench
.param vtune = @TUNE@

* SUPPLY AND CONTROLS
* The .op takes PD's dc value (enabled), and the transient starts from the pulse's first
* value (powered down), so the block has settled in power-down before PD falls at 0.5 us.
vdd vdd 0 {vdd}
vpd pd 0 dc 0 pulse({vdd} 0 0.5u 1n 1n 10u 20u)
vtune tune 0 {vtune}

* LOAD
* RFIN and RFOUT are AC-coupled in use, so only the load capacitance is placed here.
cload rfout 0 @CLOAD@

* CELL
xdut rfin rfout vdd 0 pd tune @CELL@

.control
* SETTLED CURRENT
op
let settled = -vdd#branch
set opplot = $curplot

* WAKE-UP
* The run must outlast the longest wake time a row allows, because a current that has not
* settled by its end is given the run's length after PD falls.
tran 1n 3u 0 1n
let idd = -vdd#branch
let pd_volts = v(pd)
let last = length(time) - 1
let index = vector(length(time))

* PD FALLING
* The last point above half the supply and the crossing after it
let half = v(vdd)[0] / 2
let k = vecmax((pd_volts gt half) * index)
if k ge last
  echo Error: PD never fell during the run
  quit 1
end
let t_fall = time[k] + (pd_volts[k] - half) * (time[k + 1] - time[k]) / (pd_volts[k] - pd_volts[k + 1])
let first = k + 1

* LAST POINT OUTSIDE 5 %
let band = 0.05 * abs({$opplot}.settled)
let deviation = abs(idd - {$opplot}.settled)
let k = last
while k > first and deviation[k] le band
  let k = k - 1
end
if deviation[k] le band
  let t_on_us = 0
else
  if k eq last
    echo wake-up: the supply current is still outside 5 % of its settled value at the end of the run
    let t_on_us = (time[last] - t_fall) * 1e6
  else
    let t_cross = time[k] + (deviation[k] - band) * (time[k + 1] - time[k]) / (deviation[k] - deviation[k + 1])
    let t_on_us = (t_cross - t_fall) * 1e6
  end
end
print t_on_us
.endc
.end
