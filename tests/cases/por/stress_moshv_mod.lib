* written by tests/cases/por/make_stress_cases.tcl
.subckt sg13_hv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 trise=0 z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6 rfmode=0 pre_layout=1
* if as = 0, calculate value, else take it
* if as is given externally, no adjustment for ng is done! -> must be done in the extractor
* if ng>1 and as=0 (in schematic) recalculate!

.include stress_moshv_parm.lib

.if (rfmode == 0)
    .if (as <= 1e-50)
        .if (floor(floor(ng/2+0.501)*2+0.001) != ng)
            Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp
              + w=w
              + l=l
              + nf='ng' mult='m'
              + as='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'
              + ad='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'
              + ps='2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)'
              + pd='2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)'
              + dta=trise
              + ngcon=2
              + delvto=0
              + factuo=1
        .else
            Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp
              + w=w
              + l=l
              + nf='ng' mult='m'
              + as='max(w/ng,wmin)*(2*z1+max(0,(ng-2)/2)*z2)'
              + ad='max(w/ng,wmin)*z2/2*ng'
              + ps='2*(max(w/ng,wmin)*(2+max(ng-2,0)/2)+2*z1+max(ng-2,0)/2*z2)'
              + pd='(max(w/ng,wmin)+z2)*ng'
              + dta=trise
              + ngcon=2
              + delvto=0
              + factuo=1
        .endif
    .else
        Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp
          + w=w
          + l=l
          + as='as' ad='ad' pd='pd' ps='ps' nf='ng' mult='m'
          + dta=trise
          + ngcon=2
          + delvto=0
          + factuo=1
    .endif
.else
    .if (as <= 1e-50)
        .if (floor(floor(ng/2+0.501)*2+0.001) != ng)
            Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp_rf
              + w=w
              + l=l
              + nf='ng' mult='m'
              + as='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'
              + ad='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'
              + ps='2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)'
              + pd='2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)'
              + dta=trise
              + ngcon=2
              + delvto=0
              + factuo=1
        .else
            Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp_rf
              + w=w
              + l=l
              + nf='ng' mult='m'
              + as='max(w/ng,wmin)*(2*z1+max(0,(ng-2)/2)*z2)'
              + ad='max(w/ng,wmin)*z2/2*ng'
              + ps='2*(max(w/ng,wmin)*(2+max(ng-2,0)/2)+2*z1+max(ng-2,0)/2*z2)'
              + pd='(max(w/ng,wmin)+z2)*ng'
              + dta=trise
              + ngcon=2
              + delvto=0
              + factuo=1
        .endif
    .else
        Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp_rf
          + w=w
          + l=l
          + as='as' ad='ad' pd='pd' ps='ps' nf='ng' mult='m'
          + dta=trise
          + ngcon=2
          + delvto=0
          + factuo=1
    .endif
.endif
