* ----------------------------------------------------------------------------
*  coil.spice    centre-tapped tank inductor, pi model
* ----------------------------------------------------------------------------
* The coil is not drawn. Its loss is a series resistor sized for Q = 10 at
* 3.2 GHz in each half (2 pi x 3.2 GHz x 1.0 nH / 10).

.subckt coil p n ct vss

* halves
lp    p     xp    1.0n
rp    xp    ct    2.0106
ln    n     xn    1.0n
rn    xn    ct    2.0106

* end capacitance
cp    p     vss   30f
cn    n     vss   30f

.ends coil
