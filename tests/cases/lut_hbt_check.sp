lut cross-check, one npn13G2 at one bias point
.param vbe=@VBE@ vce=@VCE@ rise=@RISE@ dv=0.5m

* device under check, self-heating on as in the table
vb b 0 dc {vbe} ac 1
vc c 0 dc {vce} ac 0
vs s 0 dc 0 ac 0
xq c b 0 s npn13G2 Nx=@NX@

* isothermal copies at the table's self-heated temperature
vi_b i_b 0 dc {vbe}
vi_c i_c 0 dc {vce}
xi i_c i_b 0 0 npn13G2 Nx=@NX@ selft=0 dtemp={rise}
viu_b iu_b 0 dc {vbe+dv}
viu_c iu_c 0 dc {vce}
xiu iu_c iu_b 0 0 npn13G2 Nx=@NX@ selft=0 dtemp={rise}
vil_b il_b 0 dc {vbe-dv}
vil_c il_c 0 dc {vce}
xil il_c il_b 0 0 npn13G2 Nx=@NX@ selft=0 dtemp={rise}
vio_b io_b 0 dc {vbe}
vio_c io_c 0 dc {vce+dv}
xio io_c io_b 0 0 npn13G2 Nx=@NX@ selft=0 dtemp={rise}
vir_b ir_b 0 dc {vbe}
vir_c ir_c 0 dc {vce-dv}
xir ir_c ir_b 0 0 npn13G2 Nx=@NX@ selft=0 dtemp={rise}

.control
op
let ic_op = -i(vc)
let ib_op = -i(vb)
let ic_iso = -i(vi_c)
let gm_fd = (i(vil_c) - i(viu_c)) / 1m
let go_fd = (i(vir_c) - i(vio_c)) / 1m
let vbe_inner = @q.xq.qnpn13g2[vbe]
print ic_op ib_op ic_iso gm_fd go_fd vbe_inner

* collector and substrate drives for the junction capacitances at 1 GHz
alter vb ac = 0
alter vc ac = 1
ac lin 1 1g 1g
let cbc_ac = abs(imag(i(vb))) / (2 * pi * 1g)
print cbc_ac
alter vc ac = 0
alter vs ac = 1
ac lin 1 1g 1g
let ccs_ac = abs(imag(i(vc))) / (2 * pi * 1g)
print ccs_ac

* unity point of the current gain with the collector shorted
alter vs ac = 0
alter vb ac = 1
ac dec 40 1e8 1e13
let h21 = abs(i(vc) / i(vb))
meas ac ft_ac when h21 = 1
.endc
.end
