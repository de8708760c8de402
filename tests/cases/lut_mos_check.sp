lut cross-check, one MOS at one bias point
.param vgs=@VGS@ vds=@VDS@ vsb=@VSB@ pol=@SIGN@ dv=1m

* device under check, every terminal on its own source
vg g 0 dc {pol*vgs} ac 0
vd d 0 dc {pol*vds} ac 0
vs s 0 dc 0 ac 0
vb b 0 dc {-pol*vsb} ac 0
xm d g s b @MODEL@ w=@W@u l=@L@u ng=@NG@

* copies one step up and down in each bias
vgu_d gu_d 0 dc {pol*vds}
vgu_g gu_g 0 dc {pol*(vgs+dv)}
xgu gu_d gu_g 0 b @MODEL@ w=@W@u l=@L@u ng=@NG@
vgl_d gl_d 0 dc {pol*vds}
vgl_g gl_g 0 dc {pol*(vgs-dv)}
xgl gl_d gl_g 0 b @MODEL@ w=@W@u l=@L@u ng=@NG@
vdu_d du_d 0 dc {pol*(vds+dv)}
vdu_g du_g 0 dc {pol*vgs}
xdu du_d du_g 0 b @MODEL@ w=@W@u l=@L@u ng=@NG@
vdl_d dl_d 0 dc {pol*(vds-dv)}
vdl_g dl_g 0 dc {pol*vgs}
xdl dl_d dl_g 0 b @MODEL@ w=@W@u l=@L@u ng=@NG@
vbu_d bu_d 0 dc {pol*vds}
vbu_g bu_g 0 dc {pol*vgs}
vbu_b bu_b 0 dc {-pol*(vsb-dv)}
xbu bu_d bu_g 0 bu_b @MODEL@ w=@W@u l=@L@u ng=@NG@
vbl_d bl_d 0 dc {pol*vds}
vbl_g bl_g 0 dc {pol*vgs}
vbl_b bl_b 0 dc {-pol*(vsb+dv)}
xbl bl_d bl_g 0 bl_b @MODEL@ w=@W@u l=@L@u ng=@NG@

.control
op
let id_op = abs(i(vd))
let gm_fd = (abs(i(vgu_d)) - abs(i(vgl_d))) / 2m
let go_fd = (abs(i(vdu_d)) - abs(i(vdl_d))) / 2m
let gmb_fd = (abs(i(vbu_d)) - abs(i(vbl_d))) / 2m
print id_op gm_fd go_fd gmb_fd

* capacitances from the imaginary terminal currents at 100 MHz
alter vg ac = 1
ac lin 1 100meg 100meg
let cgg_ac = abs(imag(i(vg))) / (2 * pi * 100meg)
print cgg_ac
alter vg ac = 0
alter vd ac = 1
ac lin 1 100meg 100meg
let cgd_ac = abs(imag(i(vg))) / (2 * pi * 100meg)
print cgd_ac
alter vd ac = 0
alter vs ac = 1
ac lin 1 100meg 100meg
let cgs_ac = abs(imag(i(vg))) / (2 * pi * 100meg)
print cgs_ac
alter vs ac = 0
alter vb ac = 1
ac lin 1 100meg 100meg
let cdb_ac = abs(imag(i(vd))) / (2 * pi * 100meg)
let csb_ac = abs(imag(i(vs))) / (2 * pi * 100meg)
print cdb_ac csb_ac

* unity point of the current gain with the drain shorted
alter vb ac = 0
alter vg ac = 1
ac dec 40 1e8 1e12
let h21 = abs(i(vd) / i(vg))
meas ac ft_ac when h21 = 1
.endc
.end
