* luprox hand card A: BSIM4 v4.5 (ngspice level 54), values set in this card, not fitted
* and not the kit's, for a 0.15 to 0.21 um, 1.8 V process. rsh = 0 (no inner source/drain nodes), no GIDL,
* tnom 27, k1 and k2 left to bsim4v5 (from ndep, nsub and xt), cgso and cgdo from dlc,
* poly depletion on (ngate), charge partition 40/60 (nfet) and 0/100 (pfet), linear overlap
* (cgsl = cgdl = 0).

.model hand_a_n nmos level=54 version=4.5
+ binunit=1 mobmod=0 capmod=2 diomod=1 rdsmod=0 igcmod=0 igbmod=0 tempmod=0
+ tnom=27 toxe=4.1e-9 toxp=3.6e-9 toxm=4.1e-9 epsrox=3.9 xj=1.2e-7
+ ndep=2.4e17 nsub=5e16 ngate=3e20 nsd=1e20 xt=1.5e-7 vbm=-3
+ lint=1.2e-8 wint=8e-9 dlc=1.6e-8 dwc=1e-8
+ vth0=0.48 k3=20 k3b=1 w0=1e-6 lpe0=1.2e-7 lpeb=0
+ dvt0=2.8 dvt1=0.55 dvt2=-0.03 dvt0w=0.1 dvt1w=5e6 dvt2w=-0.03
+ dsub=0.5 drout=0.6 eta0=0.09 etab=-0.05
+ voff=-0.11 nfactor=1.3 cdsc=2e-4 cdscb=0 cdscd=1e-4 cit=0 minv=0.2
+ u0=0.032 ua=1.2e-9 ub=1.1e-18 uc=5e-11 vsat=9e4
+ a0=1.2 ags=0.25 a1=0 a2=1 b0=0 b1=0 keta=-0.04 delta=0.012
+ pclm=0.9 pdiblc1=0.3 pdiblc2=0.005 pdiblcb=-0.05 pscbe1=5e8 pscbe2=1e-6
+ pvag=0.5 fprout=100 pdits=0.2 pditsd=0.3 pditsl=1e6
+ rdsw=250 rdswmin=50 prwg=0.3 prwb=0.1 wr=1 rsh=0
+ alpha0=2e-6 alpha1=0 beta0=18 agidl=0
+ kt1=-0.3 kt1l=1e-9 kt2=-0.03 ute=-1.4 ua1=1.5e-9 ub1=-2e-18 uc1=-5e-11 at=3e4 prt=50
+ voffcv=-0.08 noff=1.5 acde=0.6 moin=12 clc=1e-7 cle=0.6 ckappas=0.6 xpart=0
+ cjs=1.1e-3 mjs=0.38 pbs=0.75 cjsws=1.2e-10 mjsws=0.25 pbsws=0.8
+ cjswgs=3e-10 mjswgs=0.5 pbswgs=0.9
+ jss=2e-7 jsws=3e-13 jswgs=1e-13 njs=1.02 xtis=3 ijthsfwd=0.02
+ tpb=1.5e-3 tcj=8e-4 tpbsw=1e-3 tcjsw=5e-4 tpbswg=1e-3 tcjswg=5e-4

.model hand_a_p pmos level=54 version=4.5
+ binunit=1 mobmod=0 capmod=2 diomod=1 rdsmod=0 igcmod=0 igbmod=0 tempmod=0
+ tnom=27 toxe=4.2e-9 toxp=3.7e-9 toxm=4.2e-9 epsrox=3.9 xj=1.3e-7
+ ndep=2.0e17 nsub=4e16 ngate=2e20 nsd=1e20 xt=1.5e-7 vbm=-3
+ lint=1.0e-8 wint=1e-8 dlc=1.4e-8 dwc=1.2e-8
+ vth0=-0.46 k3=15 k3b=0.5 w0=1.2e-6 lpe0=1.0e-7 lpeb=0
+ dvt0=2.2 dvt1=0.5 dvt2=-0.02 dvt0w=0.05 dvt1w=5e6 dvt2w=-0.02
+ dsub=0.45 drout=0.55 eta0=0.07 etab=-0.04
+ voff=-0.12 nfactor=1.4 cdsc=2.4e-4 cdscb=0 cdscd=5e-5 cit=0 minv=0.1
+ u0=0.0095 ua=1.0e-9 ub=8e-19 uc=-3e-11 vsat=7.5e4
+ a0=1.0 ags=0.2 a1=0 a2=1 b0=0 b1=0 keta=-0.03 delta=0.01
+ pclm=1.1 pdiblc1=0.25 pdiblc2=0.004 pdiblcb=-0.03 pscbe1=4e8 pscbe2=2e-6
+ pvag=0.3 fprout=50 pdits=0.1 pditsd=0.2 pditsl=5e5
+ rdsw=450 rdswmin=80 prwg=0.2 prwb=0.05 wr=1 rsh=0
+ alpha0=1e-6 alpha1=0 beta0=20 agidl=0
+ kt1=-0.32 kt1l=0 kt2=-0.02 ute=-1.1 ua1=1.2e-9 ub1=-1.5e-18 uc1=-4e-11 at=2.5e4 prt=40
+ voffcv=-0.07 noff=1.3 acde=0.7 moin=10 clc=1e-7 cle=0.6 ckappas=0.6 xpart=1
+ cjs=1.2e-3 mjs=0.4 pbs=0.8 cjsws=1.0e-10 mjsws=0.28 pbsws=0.85
+ cjswgs=2.5e-10 mjswgs=0.45 pbswgs=0.9
+ jss=1.5e-7 jsws=2e-13 jswgs=1e-13 njs=1.03 xtis=3 ijthsfwd=0.02
+ tpb=1.4e-3 tcj=9e-4 tpbsw=1e-3 tcjsw=6e-4 tpbswg=1e-3 tcjswg=6e-4
