* differential tank coil, pi model: 0.9 nH, Q of 10 at 6.3 GHz
* the kit has no inductor model, so the coil is described here and stays outside the drawn cells
.subckt coil p n vss
lcoil p mid 0.9n
* 2*pi*6.3G*0.9n/10
rseries mid n 3.6
* oxide and substrate at each end
cp p sp 40f
rp sp vss 500
cn n sn 40f
rn sn vss 500
.ends coil
