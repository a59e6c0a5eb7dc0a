* plain l, r and c are right here: the coil is a lumped model of a part that lies outside the drawn core

.subckt coil p n ct vss l=4.8n f0=2.76g q=10
lp p mid_p {l/2}
rp mid_p ct {6.283185307*f0*l/2/q}
ln n mid_n {l/2}
rn mid_n ct {6.283185307*f0*l/2/q}
cp p vss 30f
cn n vss 30f
.ends coil
