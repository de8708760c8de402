npn13G2 with self-heating off, alone and followed by a self-heated instance
vb b 0 dc 0.875
vc c 0 dc 1.0
xa c b 0 0 npn13G2 Nx=1 selft=0
*HEATED vb2 b2 0 dc 0.875
*HEATED vc2 c2 0 dc 1.0
*HEATED xb c2 b2 0 0 npn13G2 Nx=1
.control
op
let ic_isothermal_ma = -i(vc) * 1000
print ic_isothermal_ma
.endc
.end
