* ==============================================================================
* inductor_ct.spice    Center-tapped lumped inductor, Q of 10
* ==============================================================================

* The inductor sits outside the drawn core and has no kit model, so plain L, K
* and R elements are its model. Winding capacitance is left to the wire
* estimates of the cells that use it.
.subckt inductor_ct A B CT ldiff=6.7n

* k of 0.6 for a symmetric octagonal spiral, Ldiff = 2 Lhalf (1+k)
.param kct=0.6
.param lhalf={ldiff/(2*(1+kct))}

* Q of 10 at 4.8 GHz in differential mode, Q = w Ldiff / (2 Rhalf)
.param qdiff=10
.param fq=4.8e9
.param rhalf={2*3.14159265*fq*ldiff/(2*qdiff)}

RA A  MA {rhalf}
LA MA CT {lhalf}
RB B  MB {rhalf}
LB CT MB {lhalf}
KAB LA LB {kct}
.ends
