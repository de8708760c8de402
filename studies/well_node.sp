lna_wlan24 well node probe

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vpd pd 0 dc 0
vtune tune 0 {vtune}

* SOURCE AND LOAD
vsource drive 0 dc 0 ac 1
rsource drive source 50
cblock1 source rfin 1m
cblock2 rfout load 1m
rload load 0 50
cload rfout 0 1p

* CELL
xdut rfin rfout vdd 0 pd tune lna_wlan24
@ADDED@

.control
op
let v_p = v(xdut.ai)
let vgs1 = @n.xdut.xai.xm1.nsg13_lv_nmos[vgs]
let p_minus_vgs_uv = 1e6 * (v_p - vgs1)
let v_added = v(@NODE@)
let j1_ua = 1e6 * abs(@n.xdut.xai.xmpj1.nsg13_lv_pmos[ids])
let idd_ma = -1000 * vdd#branch
print v_p vgs1 p_minus_vgs_uv v_added j1_ua idd_ma
print all > nodes.txt
ac lin 1 2.4e9 2.4e9
let gain_db = db(2 * v(load))
print gain_db
.endc
.end
