* ----------------------------------------------------------------------------
* bias_nodeset.spice : starting guess for the bias nodes of hb_bias
* ----------------------------------------------------------------------------
* Newton starts every bias node near its typical value. Without this guess,
* with hb_bias extracted, gmin and source stepping both failed at several
* corners and ngspice fell back to a transient operating point. Included
* where hb_bias is instantiated as xbias with bgo closed.

.nodeset v(ib1)=0.9 v(ib2)=0.9 v(ib3)=1.0 v(ibcm)=1.0 v(ibf)=0.9 v(bgo)=1.1
+ v(xbias.pg1)={vdd-1.3} v(xbias.pg2)={vdd-2.55} v(xbias.pc)={vdd-1.3}
+ v(xbias.nc)=0.75 v(xbias.nc2)=1.75 v(xbias.st)=0
+ v(xbias.bga)=0.81 v(xbias.bgb)=0.81 v(xbias.bgc)=0.75 v(xbias.bgg)={vdd-1.35}
+ v(xbias.bgt)={vdd-1.1} v(xbias.bgd)=0.94
