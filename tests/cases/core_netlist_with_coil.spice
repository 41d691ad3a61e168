* ----------------------------------------------------------------------------
*  core_netlist_with_coil.spice    core netlist that also defines the coil
* ----------------------------------------------------------------------------

.subckt vco_core p n tail vctrl vpark b0 b1 b2 b3 t0 t1 t2 t3 vdd vss
cwp   p     vss   150f
cwn   n     vss   150f
.ends vco_core

.SUBCKT coil p n ct vss
lp    p     ct    1.0n
ln    n     ct    1.0n
.ENDS coil
