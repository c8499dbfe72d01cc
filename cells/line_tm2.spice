* ==============================================================================
* line_tm2.spice    Coupled 3 mm TopMetal2 pair as an RLC ladder
* ==============================================================================

* One section of the coupled ladder. R, L, K and C here are the model elements
* of the line itself, not components, because the kit has no line model.
.subckt line_tm2_section AP AN BP BN VSS rsec=1 lsec=1n ksec=0.3 cgsec=1f cmsec=1f
RP  AP  MP  {rsec}
RN  AN  MN  {rsec}
LP  MP  BP  {lsec}
LN  MN  BN  {lsec}
KPN LP  LN  {ksec}
CAP AP  VSS {cgsec/2}
CAN AN  VSS {cgsec/2}
CBP BP  VSS {cgsec/2}
CBN BN  VSS {cgsec/2}
CMA AP  AN  {cmsec/2}
CMB BP  BN  {cmsec/2}
.ends

.subckt line_tm2 AP AN BP BN VSS

* ------------------------------------------------------------------------------
* Geometry and stack
* ------------------------------------------------------------------------------
* Heights and permittivities are the kit's ITF (sg13g2_typ). The return is
* taken at the bottom of the stack, under every dielectric below TopMetal2.
.param length=3m
.param nsec=16
.param wl=6u                  ; drawn width
.param sl=6u                  ; drawn spacing
.param tm=3.0u                ; TopMetal2 thickness
.param rsq=0.011              ; TopMetal2 sheet resistance
.param eox=4.1                ; oxTopMetal2, fills the gap between the lines
.param hs={(4.8+1.34+1.03+1.03+1.03+0.92+0.64+0.04+0.4+0.4)*1u}
.param er={hs/((4.8+1.34+1.03+1.03+1.03+0.92+0.64)*1u/4.1+0.04u/6.5+0.4u/3.95+0.4u/8.85)}
.param pi=3.14159265
.param e0=8.854e-12
.param mu0={4e-7*pi}
.param c0=2.998e8
.param f0=4.8e9

* ------------------------------------------------------------------------------
* Single strip
* ------------------------------------------------------------------------------
* Wheeler's thickness correction, valid for w/h above 1/(2 pi)
.param dw={tm/pi*(1+ln(2*hs/tm))}
.param u={(wl+dw)/hs}
* Hammerstad and Jensen, u below 1, in the stack and in air
.param eeff={(er+1)/2+(er-1)/2*(1/sqrt(1+12/u)+0.04*(1-u)**2)}
.param zs={60/sqrt(eeff)*ln(8/u+u/4)}
.param zsa={60*ln(8/u+u/4)}

* ------------------------------------------------------------------------------
* Coupled pair, even and odd mode capacitance
* ------------------------------------------------------------------------------
* Garg and Bahl. The elliptic ratio takes its branch for k^2 below 0.5.
.param g={sl/hs}
.param cp={e0*er*u}
.param cpa={e0*u}
.param cf={(sqrt(eeff)/(c0*zs)-cp)/2}
.param cfa={(1/(c0*zsa)-cpa)/2}
.param aa={exp(-0.1*exp(2.33-2.53*u))}
.param cff={cf/(1+aa/g*tanh(8*g))*sqrt(er/eeff)}
.param cffa={cfa/(1+aa/g*tanh(8*g))}
.param kel={g/(g+2*u)}
.param kelp={sqrt(1-kel**2)}
.param cga={e0/pi*ln(2*(1+sqrt(kelp))/(1-sqrt(kelp)))}
.param cgd={e0*er/pi*ln(1/tanh(pi*g/4))+0.65*cf*(0.02*sqrt(er)/g+1-1/er**2)}
.param cgda={e0/pi*ln(1/tanh(pi*g/4))+0.65*cfa*0.02/g}

* The 3 um sidewalls face each other across oxide, so the odd mode gets their
* parallel-plate capacitance on top of the thin-strip terms. Without it the odd
* impedance comes out near 60 ohm instead of about 46 ohm.
.param cgt={2*e0*eox*tm/sl}
.param cgta={2*e0*tm/sl}

.param ce={cp+cf+cff}
.param cea={cpa+cfa+cffa}
.param co={cp+cf+cga+cgd+cgt}
.param coa={cpa+cfa+cga+cgda+cgta}

* ------------------------------------------------------------------------------
* Per-length line constants
* ------------------------------------------------------------------------------
* L from the air capacitance of each mode, L = 1/(c0^2 Cair)
.param le={1/(c0**2*cea)}
.param lo={1/(c0**2*coa)}
.param lself={(le+lo)/2}
.param lmut={(le-lo)/2}
.param kmut={lmut/lself}
.param cgnd={ce}
.param cmut={(co-ce)/2}

* Skin effect at f0, current in one skin depth on half the perimeter (lower
* face and sides), reduced by the finite thickness. R is held at its f0 value,
* so the loss at 3 f0 is understated and the third harmonic comes out high.
.param rho={rsq*tm}
.param delta={sqrt(rho/(pi*f0*mu0))}
.param rac={rho/(delta*(1-exp(-tm/delta))*(wl+tm))}

* ------------------------------------------------------------------------------
* Ladder, 16 sections of 188 um, under 1/50 of a wavelength at 15.6 GHz
* ------------------------------------------------------------------------------
.param dl={length/nsec}
.param rs1={rac*dl}
.param ls1={lself*dl}
.param cg1={cgnd*dl}
.param cm1={cmut*dl}

X1  AP  AN  P1  N1  VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
X2  P1  N1  P2  N2  VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
X3  P2  N2  P3  N3  VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
X4  P3  N3  P4  N4  VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
X5  P4  N4  P5  N5  VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
X6  P5  N5  P6  N6  VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
X7  P6  N6  P7  N7  VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
X8  P7  N7  P8  N8  VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
X9  P8  N8  P9  N9  VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
X10 P9  N9  P10 N10 VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
X11 P10 N10 P11 N11 VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
X12 P11 N11 P12 N12 VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
X13 P12 N12 P13 N13 VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
X14 P13 N13 P14 N14 VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
X15 P14 N14 P15 N15 VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
X16 P15 N15 BP  BN  VSS line_tm2_section rsec={rs1} lsec={ls1} ksec={kmut} cgsec={cg1} cmsec={cm1}
.ends
