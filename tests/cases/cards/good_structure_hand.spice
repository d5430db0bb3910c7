* luprox_good_structure_hand
* Written by card_cases (tests/model/card_cases.cpp) from hand values with lint equal to dlc for the extraction tests, no fit
* Point: hand values at l=0.18 um
* Length: 0.18 um
.option scale=1.0u
* W and L default to zero, so an instance line without them fails. Each model is a bin
* that holds only the length above and the type's width, at one finger.

.subckt sky130_fd_pr__nfet_01v8 d g s b w=0 l=0 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b luprox_nfet_01v8 w={nf == 1 && abs(l - 0.18) <= 0.0005 && abs(w - 0.65) <= 0.0005 ? w : 0} l={l} ad={ad} as={as} pd={pd} ps={ps} nrd=1 nrs=1
.model luprox_nfet_01v8.1 nmos level=54 version=4.5
+ lmin=1.7949999999999999e-07 lmax=1.8049999999999998e-07 wmin=6.4950000000000009e-07 wmax=6.5049999999999996e-07
+ binunit=1
+ mobmod=0
+ capmod=2
+ rdsmod=0
+ diomod=1
+ tempmod=0
+ igcmod=0
+ igbmod=0
+ rbodymod=0
+ rgatemod=0
+ trnqsmod=0
+ acnqsmod=0
+ permod=1
+ geomod=0
+ rgeomod=0
+ wpemod=0
+ paramchk=1
+ tnoimod=0
+ tnom=3.0000000000000000e+01
+ toxe=4.1499999999999999e-09
+ dtox=0.0000000000000000e+00
+ epsrox=3.8999999999999999e+00
+ xj=1.4999999999999999e-07
+ ndep=2.6000000000000000e+17
+ nsub=6.0000000000000000e+16
+ nsd=1.0000000000000000e+20
+ ngate=0.0000000000000000e+00
+ phin=0.0000000000000000e+00
+ vbm=-3.0000000000000000e+00
+ xt=1.5500000000000000e-07
+ lint=1.2000000000000000e-08
+ ll=0.0000000000000000e+00
+ lln=1.0000000000000000e+00
+ lw=0.0000000000000000e+00
+ lwn=1.0000000000000000e+00
+ lwl=0.0000000000000000e+00
+ wint=0.0000000000000000e+00
+ wl=0.0000000000000000e+00
+ wln=1.0000000000000000e+00
+ ww=0.0000000000000000e+00
+ wwn=1.0000000000000000e+00
+ wwl=0.0000000000000000e+00
+ xl=0.0000000000000000e+00
+ xw=0.0000000000000000e+00
+ dlc=1.2000000000000000e-08
+ dwc=0.0000000000000000e+00
+ vth0=4.6000000000000002e-01
+ k1=5.7999999999999996e-01
+ k2=-2.1000000000000001e-02
+ k3=8.0000000000000000e+01
+ k3b=0.0000000000000000e+00
+ w0=2.5000000000000002e-06
+ lpe0=1.7400000000000000e-07
+ lpeb=0.0000000000000000e+00
+ dvt0=2.2000000000000002e+00
+ dvt1=5.3000000000000003e-01
+ dvt2=-3.2000000000000001e-02
+ dvt0w=0.0000000000000000e+00
+ dvt1w=5.3000000000000000e+06
+ dvt2w=-3.2000000000000001e-02
+ dvtp0=0.0000000000000000e+00
+ dvtp1=0.0000000000000000e+00
+ dsub=4.6999999999999997e-01
+ drout=5.6000000000000005e-01
+ eta0=8.0000000000000002e-02
+ etab=-7.0000000000000007e-02
+ voff=-8.0000000000000002e-02
+ voffl=0.0000000000000000e+00
+ nfactor=1.0000000000000000e+00
+ cdsc=2.4000000000000001e-04
+ cdscb=0.0000000000000000e+00
+ cdscd=0.0000000000000000e+00
+ cit=0.0000000000000000e+00
+ minv=0.0000000000000000e+00
+ tvoff=0.0000000000000000e+00
+ u0=3.1000000000000000e-02
+ ua=1.0000000000000001e-09
+ ub=9.9999999999999998e-20
+ uc=-4.6500000000000001e-11
+ ud=1.0000000000000000e+14
+ up=0.0000000000000000e+00
+ lp=1.0000000000000000e-08
+ eu=1.6699999999999999e+00
+ vsat=9.1000000000000000e+04
+ a0=1.0000000000000000e+00
+ ags=0.0000000000000000e+00
+ a1=0.0000000000000000e+00
+ a2=1.0000000000000000e+00
+ b0=0.0000000000000000e+00
+ b1=0.0000000000000000e+00
+ keta=-4.7000000000000000e-02
+ dwg=0.0000000000000000e+00
+ dwb=0.0000000000000000e+00
+ delta=1.0000000000000000e-02
+ pclm=1.3000000000000000e+00
+ pdiblc1=3.9000000000000001e-01
+ pdiblc2=8.6000000000000000e-03
+ pdiblcb=0.0000000000000000e+00
+ fprout=0.0000000000000000e+00
+ pdits=0.0000000000000000e+00
+ pditsd=0.0000000000000000e+00
+ pditsl=0.0000000000000000e+00
+ pscbe1=4.2400000000000000e+08
+ pscbe2=1.0000000000000001e-05
+ pvag=0.0000000000000000e+00
+ lc=5.0000000000000001e-09
+ xn=3.0000000000000000e+00
+ rdsw=2.0000000000000000e+02
+ rdswmin=0.0000000000000000e+00
+ prwg=1.0000000000000000e+00
+ prwb=0.0000000000000000e+00
+ wr=1.0000000000000000e+00
+ rsh=1.4500000000000000e+01
+ alpha0=0.0000000000000000e+00
+ alpha1=0.0000000000000000e+00
+ beta0=0.0000000000000000e+00
+ agidl=0.0000000000000000e+00
+ bgidl=2.3000000000000000e+09
+ cgidl=5.0000000000000000e-01
+ egidl=8.0000000000000004e-01
+ kt1=-1.1000000000000000e-01
+ kt1l=0.0000000000000000e+00
+ kt2=2.1999999999999999e-02
+ ute=-1.5000000000000000e+00
+ ua1=1.0000000000000001e-09
+ ub1=-1.0000000000000001e-18
+ uc1=-5.6000000000000000e-11
+ ud1=0.0000000000000000e+00
+ at=3.3000000000000000e+04
+ prt=0.0000000000000000e+00
+ cgso=2.1999999999999999e-10
+ cgdo=2.1999999999999999e-10
+ cgbo=0.0000000000000000e+00
+ cgsl=0.0000000000000000e+00
+ cgdl=0.0000000000000000e+00
+ ckappas=5.9999999999999998e-01
+ cf=1.0999999999999999e-10
+ clc=9.9999999999999995e-08
+ cle=5.9999999999999998e-01
+ xpart=0.0000000000000000e+00
+ voffcv=0.0000000000000000e+00
+ noff=1.0000000000000000e+00
+ acde=1.0000000000000000e+00
+ moin=1.5000000000000000e+01
+ cjs=5.0000000000000001e-04
+ mjs=5.0000000000000000e-01
+ pbs=1.0000000000000000e+00
+ cjsws=5.0000000000000003e-10
+ mjsws=3.3000000000000002e-01
+ pbsws=1.0000000000000000e+00
+ cjswgs=3.1000000000000002e-10
+ mjswgs=4.0999999999999998e-01
+ pbswgs=8.2999999999999996e-01
+ jss=1.0000000000000000e-04
+ jsws=0.0000000000000000e+00
+ jswgs=0.0000000000000000e+00
+ njs=1.0000000000000000e+00
+ xtis=3.0000000000000000e+00
+ ijthsfwd=1.0000000000000001e-01
+ ijthsrev=1.0000000000000001e-01
+ xjbvs=1.0000000000000000e+00
+ bvs=1.0000000000000000e+01
+ tpb=0.0000000000000000e+00
+ tcj=0.0000000000000000e+00
+ tpbsw=0.0000000000000000e+00
+ tcjsw=0.0000000000000000e+00
+ tpbswg=0.0000000000000000e+00
+ tcjswg=0.0000000000000000e+00
+ jtss=0.0000000000000000e+00
+ jtssws=0.0000000000000000e+00
+ jtsswgs=0.0000000000000000e+00
+ njts=2.0000000000000000e+01
+ njtssw=2.0000000000000000e+01
+ njtsswg=2.0000000000000000e+01
+ xtss=2.0000000000000000e-02
+ xtssws=2.0000000000000000e-02
+ xtsswgs=2.0000000000000000e-02
+ tnjts=0.0000000000000000e+00
+ tnjtssw=0.0000000000000000e+00
+ tnjtsswg=0.0000000000000000e+00
+ vtss=1.0000000000000000e+01
+ vtssws=1.0000000000000000e+01
+ vtsswgs=1.0000000000000000e+01
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b w=0 l=0 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 d g s b luprox_pfet_01v8 w={nf == 1 && abs(l - 0.18) <= 0.0005 && abs(w - 1) <= 0.0005 ? w : 0} l={l} ad={ad} as={as} pd={pd} ps={ps} nrd=1 nrs=1
.model luprox_pfet_01v8.1 pmos level=54 version=4.5
+ lmin=1.7949999999999999e-07 lmax=1.8049999999999998e-07 wmin=9.9949999999999992e-07 wmax=1.0005000000000000e-06
+ binunit=1
+ mobmod=0
+ capmod=2
+ rdsmod=0
+ diomod=1
+ tempmod=0
+ igcmod=0
+ igbmod=0
+ rbodymod=0
+ rgatemod=0
+ trnqsmod=0
+ acnqsmod=0
+ permod=1
+ geomod=0
+ rgeomod=0
+ wpemod=0
+ paramchk=1
+ tnoimod=0
+ tnom=3.0000000000000000e+01
+ toxe=4.2500000000000000e-09
+ dtox=0.0000000000000000e+00
+ epsrox=3.8999999999999999e+00
+ xj=1.4999999999999999e-07
+ ndep=2.1000000000000000e+17
+ nsub=6.0000000000000000e+16
+ nsd=1.0000000000000000e+20
+ ngate=0.0000000000000000e+00
+ phin=0.0000000000000000e+00
+ vbm=-3.0000000000000000e+00
+ xt=1.5500000000000000e-07
+ lint=1.6000000000000001e-08
+ ll=0.0000000000000000e+00
+ lln=1.0000000000000000e+00
+ lw=0.0000000000000000e+00
+ lwn=1.0000000000000000e+00
+ lwl=0.0000000000000000e+00
+ wint=0.0000000000000000e+00
+ wl=0.0000000000000000e+00
+ wln=1.0000000000000000e+00
+ ww=0.0000000000000000e+00
+ wwn=1.0000000000000000e+00
+ wwl=0.0000000000000000e+00
+ xl=0.0000000000000000e+00
+ xw=0.0000000000000000e+00
+ dlc=1.6000000000000001e-08
+ dwc=0.0000000000000000e+00
+ vth0=-5.2000000000000002e-01
+ k1=5.1000000000000001e-01
+ k2=1.2000000000000000e-02
+ k3=8.0000000000000000e+01
+ k3b=0.0000000000000000e+00
+ w0=2.5000000000000002e-06
+ lpe0=1.7400000000000000e-07
+ lpeb=0.0000000000000000e+00
+ dvt0=2.2000000000000002e+00
+ dvt1=5.3000000000000003e-01
+ dvt2=-3.2000000000000001e-02
+ dvt0w=0.0000000000000000e+00
+ dvt1w=5.3000000000000000e+06
+ dvt2w=-3.2000000000000001e-02
+ dvtp0=0.0000000000000000e+00
+ dvtp1=0.0000000000000000e+00
+ dsub=4.6999999999999997e-01
+ drout=5.6000000000000005e-01
+ eta0=8.0000000000000002e-02
+ etab=-7.0000000000000007e-02
+ voff=-8.0000000000000002e-02
+ voffl=0.0000000000000000e+00
+ nfactor=1.0000000000000000e+00
+ cdsc=2.4000000000000001e-04
+ cdscb=0.0000000000000000e+00
+ cdscd=0.0000000000000000e+00
+ cit=0.0000000000000000e+00
+ minv=0.0000000000000000e+00
+ tvoff=0.0000000000000000e+00
+ u0=8.6999999999999994e-03
+ ua=1.0000000000000001e-09
+ ub=9.9999999999999998e-20
+ uc=-4.6500000000000001e-11
+ ud=1.0000000000000000e+14
+ up=0.0000000000000000e+00
+ lp=1.0000000000000000e-08
+ eu=1.0000000000000000e+00
+ vsat=7.4000000000000000e+04
+ a0=1.0000000000000000e+00
+ ags=0.0000000000000000e+00
+ a1=0.0000000000000000e+00
+ a2=1.0000000000000000e+00
+ b0=0.0000000000000000e+00
+ b1=0.0000000000000000e+00
+ keta=-4.7000000000000000e-02
+ dwg=0.0000000000000000e+00
+ dwb=0.0000000000000000e+00
+ delta=1.0000000000000000e-02
+ pclm=1.3000000000000000e+00
+ pdiblc1=3.9000000000000001e-01
+ pdiblc2=8.6000000000000000e-03
+ pdiblcb=0.0000000000000000e+00
+ fprout=0.0000000000000000e+00
+ pdits=0.0000000000000000e+00
+ pditsd=0.0000000000000000e+00
+ pditsl=0.0000000000000000e+00
+ pscbe1=4.2400000000000000e+08
+ pscbe2=1.0000000000000001e-05
+ pvag=0.0000000000000000e+00
+ lc=5.0000000000000001e-09
+ xn=3.0000000000000000e+00
+ rdsw=2.0000000000000000e+02
+ rdswmin=0.0000000000000000e+00
+ prwg=1.0000000000000000e+00
+ prwb=0.0000000000000000e+00
+ wr=1.0000000000000000e+00
+ rsh=2.7000000000000000e+01
+ alpha0=0.0000000000000000e+00
+ alpha1=0.0000000000000000e+00
+ beta0=0.0000000000000000e+00
+ agidl=0.0000000000000000e+00
+ bgidl=2.3000000000000000e+09
+ cgidl=5.0000000000000000e-01
+ egidl=8.0000000000000004e-01
+ kt1=-1.1000000000000000e-01
+ kt1l=0.0000000000000000e+00
+ kt2=2.1999999999999999e-02
+ ute=-1.5000000000000000e+00
+ ua1=1.0000000000000001e-09
+ ub1=-1.0000000000000001e-18
+ uc1=-5.6000000000000000e-11
+ ud1=0.0000000000000000e+00
+ at=3.3000000000000000e+04
+ prt=0.0000000000000000e+00
+ cgso=2.5999999999999998e-10
+ cgdo=2.5999999999999998e-10
+ cgbo=0.0000000000000000e+00
+ cgsl=0.0000000000000000e+00
+ cgdl=0.0000000000000000e+00
+ ckappas=5.9999999999999998e-01
+ cf=1.0999999999999999e-10
+ clc=9.9999999999999995e-08
+ cle=5.9999999999999998e-01
+ xpart=0.0000000000000000e+00
+ voffcv=0.0000000000000000e+00
+ noff=1.0000000000000000e+00
+ acde=1.0000000000000000e+00
+ moin=1.5000000000000000e+01
+ cjs=5.0000000000000001e-04
+ mjs=5.0000000000000000e-01
+ pbs=1.0000000000000000e+00
+ cjsws=5.0000000000000003e-10
+ mjsws=3.3000000000000002e-01
+ pbsws=1.0000000000000000e+00
+ cjswgs=2.7000000000000000e-10
+ mjswgs=4.0999999999999998e-01
+ pbswgs=8.2999999999999996e-01
+ jss=1.0000000000000000e-04
+ jsws=0.0000000000000000e+00
+ jswgs=0.0000000000000000e+00
+ njs=1.0000000000000000e+00
+ xtis=3.0000000000000000e+00
+ ijthsfwd=1.0000000000000001e-01
+ ijthsrev=1.0000000000000001e-01
+ xjbvs=1.0000000000000000e+00
+ bvs=1.0000000000000000e+01
+ tpb=0.0000000000000000e+00
+ tcj=0.0000000000000000e+00
+ tpbsw=0.0000000000000000e+00
+ tcjsw=0.0000000000000000e+00
+ tpbswg=0.0000000000000000e+00
+ tcjswg=0.0000000000000000e+00
+ jtss=0.0000000000000000e+00
+ jtssws=0.0000000000000000e+00
+ jtsswgs=0.0000000000000000e+00
+ njts=2.0000000000000000e+01
+ njtssw=2.0000000000000000e+01
+ njtsswg=2.0000000000000000e+01
+ xtss=2.0000000000000000e-02
+ xtssws=2.0000000000000000e-02
+ xtsswgs=2.0000000000000000e-02
+ tnjts=0.0000000000000000e+00
+ tnjtssw=0.0000000000000000e+00
+ tnjtsswg=0.0000000000000000e+00
+ vtss=1.0000000000000000e+01
+ vtssws=1.0000000000000000e+01
+ vtsswgs=1.0000000000000000e+01
.ends sky130_fd_pr__pfet_01v8
