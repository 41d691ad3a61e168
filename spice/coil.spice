* ----------------------------------------------------------------------------
*  coil.spice    centre-tapped tank inductor, pi model
* ----------------------------------------------------------------------------
* The coil is not drawn. Its loss is a series resistor sized for Q = 10 at
* 3.2 GHz in each half (2 pi x 3.2 GHz x 1.0 nH / 10 = 2.0106 Ohm at tt and
* 27 C). The resistor is taken as met5 and follows the kit's met5 sheet
* resistance (sw_sky130_fd_pr__res_generic_m5_rs) with the passive corner and
* its tc1sky130_fd_pr__res_generic_m5 and tc2sky130_fd_pr__res_generic_m5 with
* temperature.

.subckt coil p n ct vss

* met5 loss
* The kit gives its typical met5 sheet resistance (0.0275 Ohm a square) and
* the 30 C reference of its temperature coefficients only as numbers inside
* its corner expressions and model card, so they are written out here. The
* card spells that reference tref, which ngspice ignores, so tnom is set below.
.param r_typical   = 2.0106
.param rs_typical  = 0.0275
.param t_reference = 30
.param r_reference = {r_typical * sw_sky130_fd_pr__res_generic_m5_rs / rs_typical
+                     / (1 + tc1sky130_fd_pr__res_generic_m5 * (27 - t_reference)
+                          + tc2sky130_fd_pr__res_generic_m5 * (27 - t_reference) ** 2)}
.model coil_met5 r tnom = {t_reference}
+                  tc1  = {tc1sky130_fd_pr__res_generic_m5}
+                  tc2  = {tc2sky130_fd_pr__res_generic_m5}

* halves
lp    p     xp    1.0n
rp    xp    ct    coil_met5  r = {r_reference}
ln    n     xn    1.0n
rn    xn    ct    coil_met5  r = {r_reference}

* end capacitance
cp    p     vss   30f
cn    n     vss   30f

.ends coil
