* luprox hand card B: BSIM4 v4.5 (ngspice level 54), values set in this card, not fitted
* and not the kit's, for a 0.15 to 0.21 um, 1.8 V process. rsh > 0 (inner source/drain nodes), GIDL and GISL on,
* tnom 30, k1 and k2 given, cgso and cgdo given, nonlinear overlap (cgsl, cgdl > 0),
* pocket implant (dvtp0), 50/50 charge partition, drain junction unlike the source's,
* trap-assisted tunnelling on the source sidewall; the pfet has the source-end velocity limit.

.model hand_b_n nmos level=54 version=4.5
+ binunit=1 mobmod=0 capmod=2 diomod=1 rdsmod=0 igcmod=0 igbmod=0 tempmod=0
+ tnom=30 toxe=4.0e-9 epsrox=3.9 xj=1.0e-7
+ ndep=2.8e17 nsub=6e16 ngate=0 nsd=1e20
+ lint=1.5e-8 wint=5e-9 dlc=1.8e-8 dwc=6e-9 ll=0 wl=0
+ vth0=0.44 k1=0.56 k2=-0.025 k3=10 k3b=0.5 w0=2e-6 lpe0=1.5e-7 lpeb=1e-8
+ dvt0=3.0 dvt1=0.6 dvt2=-0.04 dvt0w=0 dvt1w=5.3e6 dvt2w=-0.032
+ dvtp0=2e-8 dvtp1=0.5
+ dsub=0.55 drout=0.5 eta0=0.1 etab=-0.06
+ voff=-0.1 voffl=1e-9 nfactor=1.2 cdsc=2.4e-4 cdscb=-1e-5 cdscd=2e-4 cit=1e-5 minv=0
+ u0=0.035 ua=1.5e-9 ub=1.4e-18 uc=6e-11 ud=0 vsat=1.0e5
+ a0=1.4 ags=0.3 a1=0 a2=1 b0=1e-8 b1=0 keta=-0.05 delta=0.015
+ pclm=1.0 pdiblc1=0.35 pdiblc2=0.006 pdiblcb=-0.08 pscbe1=6e8 pscbe2=5e-6
+ pvag=0 fprout=0 pdits=0 pditsd=0 pditsl=0
+ rdsw=180 rdswmin=40 prwg=0.5 prwb=0.2 wr=1 rsh=6
+ alpha0=3e-6 alpha1=0.1 beta0=16
+ agidl=2e-9 bgidl=2.2e9 cgidl=0.4 egidl=0.6
+ kt1=-0.28 kt1l=0 kt2=-0.025 ute=-1.5 ua1=1.8e-9 ub1=-2.2e-18 uc1=-6e-11 at=3.5e4 prt=30
+ cgso=2.2e-10 cgdo=2.4e-10 cgbo=1e-12 cgsl=3e-11 cgdl=4e-11 ckappas=0.8 ckappad=0.7
+ voffcv=-0.1 noff=1.8 acde=0.5 moin=14 clc=8e-8 cle=0.7 xpart=0.5
+ cjs=1.0e-3 mjs=0.36 pbs=0.7 cjsws=1.1e-10 mjsws=0.22 pbsws=0.75
+ cjswgs=2.8e-10 mjswgs=0.55 pbswgs=0.95
+ cjd=9e-4 mjd=0.34 pbd=0.72 cjswd=1.3e-10
+ jss=3e-7 jsws=4e-13 jswgs=2e-13 njs=1.01 xtis=3.2 jsd=2.5e-7 njd=1.02
+ ijthsfwd=0.01 ijthdfwd=0.015
+ jtssws=2e-10 njtssw=15 vtssws=8 xtssws=0.03
+ tpb=1.6e-3 tcj=9e-4 tpbsw=1.1e-3 tcjsw=6e-4 tpbswg=1.2e-3 tcjswg=7e-4

.model hand_b_p pmos level=54 version=4.5
+ binunit=1 mobmod=0 capmod=2 diomod=1 rdsmod=0 igcmod=0 igbmod=0 tempmod=0
+ tnom=30 toxe=4.1e-9 epsrox=3.9 xj=1.1e-7
+ ndep=2.2e17 nsub=5e16 ngate=0 nsd=1e20
+ lint=1.3e-8 wint=7e-9 dlc=1.6e-8 dwc=8e-9
+ vth0=-0.47 k1=0.52 k2=-0.02 k3=12 k3b=0.4 w0=2e-6 lpe0=1.3e-7 lpeb=0
+ dvt0=2.5 dvt1=0.55 dvt2=-0.03 dvt0w=0 dvt1w=5.3e6 dvt2w=-0.032
+ dvtp0=1.5e-8 dvtp1=0.4
+ dsub=0.5 drout=0.5 eta0=0.08 etab=-0.05
+ voff=-0.12 voffl=0 nfactor=1.3 cdsc=2.4e-4 cdscb=0 cdscd=1e-4 cit=0 minv=-0.1
+ u0=0.0105 ua=1.1e-9 ub=9e-19 uc=-4e-11 ud=0 vsat=8e4 vtl=2e5 lc=5e-9 xn=3
+ a0=1.1 ags=0.22 a1=0 a2=1 b0=0 b1=0 keta=-0.035 delta=0.012
+ pclm=1.2 pdiblc1=0.28 pdiblc2=0.005 pdiblcb=-0.04 pscbe1=4.5e8 pscbe2=3e-6
+ pvag=0.2 fprout=0 pdits=0 pditsd=0 pditsl=0
+ rdsw=420 rdswmin=70 prwg=0.25 prwb=0.1 wr=1 rsh=8
+ alpha0=1.5e-6 alpha1=0.05 beta0=19
+ agidl=1e-9 bgidl=2.4e9 cgidl=0.5 egidl=0.7
+ kt1=-0.3 kt1l=0 kt2=-0.02 ute=-1.2 ua1=1.3e-9 ub1=-1.6e-18 uc1=-4e-11 at=2.8e4 prt=40
+ cgso=2.0e-10 cgdo=2.0e-10 cgbo=1e-12 cgsl=2.5e-11 cgdl=2.5e-11 ckappas=0.75
+ voffcv=-0.09 noff=1.6 acde=0.55 moin=13 clc=9e-8 cle=0.65 xpart=0.5
+ cjs=1.15e-3 mjs=0.39 pbs=0.78 cjsws=1.05e-10 mjsws=0.27 pbsws=0.82
+ cjswgs=2.6e-10 mjswgs=0.47 pbswgs=0.92
+ cjd=1.1e-3 pbd=0.8
+ jss=2e-7 jsws=2.5e-13 jswgs=1.5e-13 njs=1.03 xtis=3
+ ijthsfwd=0.01
+ tpb=1.5e-3 tcj=1e-3 tpbsw=1e-3 tcjsw=6e-4 tpbswg=1e-3 tcjswg=6e-4
