* written by tests/cases/por/make_stress_cases.tcl
.subckt sg13_hv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 trise=0 z1=0.34e-6 z2=0.38e-6 wmin=0.15e-6 rfmode=0 pre_layout=1
* if as = 0, calculate value, else take it
* if as is given externally, no adjustment for ng is done! -> must be done in the extractor
* if ng>1 and as=0 (in schematic) recalculate!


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

.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0                        dta           =  0.0
+ swgeo         =  1.0                         swigate       =  1.0                         swimpact      =  1.0
+ swgidl        =  0.0                         swjuncap      =  3.0                         swjunasym     =  0.0
+ swnud         =  0.0                         swedge        =  0.0                         swdelvtac     =  0.0
+ swign         =  1.0                         qmc           =  1.0                         lvaro         =  3.499e-08
+ lvarl         = -0.09125                     lvarw         =  0.0                         lap           =  6.3866e-08
+ wvaro         =  0.0                         wvarl         =  0.0                         wvarw         =  0.0
+ wot           =  3e-08                       dlq           =  '5.2202e-08 -((1-pre_layout)*0.0 )'      dwq           =  3e-08
+ vfbo          = '-0.89839*sg13g2_hv_nmos_vfbo'            vfbl          =  0.15096                     vfbw          =  0.0017033
+ vfblw         =  0.019398                    stvfbo        =  0.0008739                   stvfbl        =  0.00014864
+ stvfbw        = -4.6174e-05                  stvfblw       = -2.445e-06                   st2vfbo       =  0.0
+ toxo          =  '7.4256e-09*sg13g2_hv_nmos_toxo'                                         epsroxo       =  3.9                         nsubo         =  1.8552e+23
+ nsubw         = -0.0050198                   wseg          =  1.098e-10                   npck          =  3.178e+23
+ npckw         = -2.7604                      wsegp         =  1e-08                       lpck          =  1e-08
+ lpckw         =  0.0                         fol1          =  0.21033                     fol2          =  0.0026472
+ facneffaco    =  1.0                         facneffacl    =  0.0                         facneffacw    =  0.0
+ facneffaclw   =  0.0                         gfacnudo      =  1.0                         gfacnudl      =  0.0
+ gfacnudlexp   =  1.0                         gfacnudw      =  0.0                         gfacnudlw     =  0.0
+ vsbnudo       =  0.0                         dvsbnudo      =  1.0                         vnsubo        =  0.0
+ nslpo         =  0.05                        dnsubo        =  0.025686                    dphibo        = '-0.042228*sg13g2_hv_nmos_dphibo'
+ dphibl        = '-0.0035715*sg13g2_hv_nmos_dphibl'                                        dphiblexp     =  2.3956                      dphibw        =  '0.014614*sg13g2_hv_nmos_dphibw'
+ dphiblw       = '-0.02006*sg13g2_hv_nmos_dphiblw'                                         delvtaco      =  0.0                         delvtacl      =  0.0
+ delvtaclexp   =  1.0                         delvtacw      =  0.0                         delvtaclw     =  0.0
+ npo           =  3.897e+26                   npl           = -0.1215                      toxovo        =  '7.4256e-09*sg13g2_hv_nmos_toxovo'
+ toxovdo       =  2e-09                       lov           =  '6.3866e-08 -((1-pre_layout)*1e-08 )'                                      lovd          =  0.0
+ novo          =  5.5814e+24                  novdo         =  5e+25                       cto           = -0.061658
+ ctl           =  '0.025*sg13g2_hv_nmos_ctl'    ctlexp        =  1.6063                      ctw         = -0.044911
+ ctlw          = -0.0077386                   ctgo          =  0.0                         ctbo          =  0.0
+ stcto         =  1.0                         cfl           =  0.0048288                   cflexp        =  1.3328
+ cfw           =  0.037319                    cfbo          =  0.26069                     cfdo          =  0.0
+ pscel         =  0.0                         pscelexp      =  2.0                         pscew         =  0.0
+ pscebo        =  0.0                         pscedo        =  0.0                         uo            =  0.046687
+ fbet1         = -0.35712                     fbet1w        = -0.14995                     lp1           =  4.5615e-08
+ lp1w          =  0.4189                      fbet2         = -1.0245                      lp2           =  9.42e-09
+ betw1         =  0.6567                      betw2         = -0.083639                    wbet          =  1.0063e-10
+ stbeto        =  1.6942                      stbetl        = -0.0065587                   stbetw        = -0.060053
+ stbetlw       =  0.00036994                  mueo          =  '0.85058*sg13g2_hv_nmos_mueo' muew          = -0.018226
+ stmueo        =  0.34067                     themuo        =  2.5509                      stthemuo      =  0.63756
+ cso           =  2.0494                      csl           = -0.97261                     cslexp        =  0.0
+ csw           =  0.044205                    cslw          = -1.0021                      stcso         =  2.5545
+ thecso        =  2.0                         stthecso      =  0.0                         xcoro         =  0.04872
+ xcorl         = -0.27137                     xcorw         = -0.1948                      xcorlw        =  0.0
+ stxcoro       =  1.1327                      fetao         =  1.0706                      rsw1          =  '407.81*sg13g2_hv_nmos_rsw1'
+ rsw2          = -0.07                        strso         = -0.058157                    rsbo          = -0.0025425
+ rsgo          =  '0.10986*sg13g2_hv_nmos_rsgo' thesato       =  '0.1*sg13g2_hv_nmos_thesato'  thesatl       =  '0.4314*sg13g2_hv_nmos_thesatl'
+ thesatlexp    =  1.0973                      thesatw       =  '0.082797*sg13g2_hv_nmos_thesatw'                                          thesatlw      = '-0.020497*sg13g2_hv_nmos_thesatlw'
+ stthesato     =  0.48396                     stthesatl     =  0.50226                     stthesatw     =  0.049985
+ stthesatlw    = -0.059487                    thesatbo      =  0.06                        thesatgo      =  0.050814
+ axo           =  8.7694                      axl           =  2.3029                      alpl          =  0.0019702
+ alplexp       =  1.4003                      alpw          =  1.1052                      alp1l1        =  0.007475
+ alp1lexp      =  0.80983                     alp1l2        =  0.719                       alp1w         =  0.56703
+ alp2l1        =  5.413e-07                   alp2lexp      =  0.2541                      alp2l2        =  0.0
+ alp2w         = -10.0                        vpo           =  0.06567                     a1o           =  4.7288
+ a1l           =  0.052459                    a1w           =  0.024056                    a2o           =  22.013
+ sta2o         =  0.018532                    a3o           =  1.2047                      a3l           = -0.10308
+ a3w           =  0.0069117                   a4o           =  0.12894                     a4l           = -0.05413
+ a4w           = -0.06197                     gcoo          =  0.0                         iginvlw       =  '0.0 *(1+0.0 /l)*(1+0.0 /w)'
+ igovw         =  0.0                         igovdw        =  0.0                         stigo         =  2.0
+ gc2o          =  0.375                       gc3o          =  0.063                       chibo         =  3.1
+ agidlw        =  70.0                        agidldw       =  0.0                         bgidlo        =  13.0
+ bgidldo       =  41.0                        stbgidlo      = -0.001067                    stbgidldo     =  0.0
+ cgidlo        =  0.0                         cgidldo       =  0.0                         cgbovl        =  2.522e-16
+ cfrdw         =  0.0                         fnto          =  1.0
+ fntexcl       =  0.0                         nfalw         =  1.42e+25                    nfblw         =  574300000.0
+ nfclw         = -3.015e-08                   efo           =  1.0                         lintnoi       = -3.158e-08
+ alpnoi        =  2.708                       wedge         =  1e-08                       wedgew        =  0.0
+ vfbedgeo      = -1.0                         stvfbedgeo    =  0.0005                      stvfbedgel    =  0.0
+ stvfbedgew    =  0.0                         stvfbedgelw   =  0.0                         dphibedgeo    =  0.0
+ dphibedgel    =  0.0                         dphibedgelexp =  1.0                         dphibedgew    =  0.0
+ dphibedgelw   =  0.0                         nsubedgeo     =  5e+23                       nsubedgel     =  0.0
+ nsubedgelexp                                               =  1.0                         nsubedgew     =  0.0                         nsubedgelw    =  0.0
+ ctedgeo       =  0.0                         ctedgel       =  0.0                         ctedgelexp    =  1.0
+ fbetedge      =  0.0                         lpedge        =  1e-08                       betedgew      =  0.0
+ stbetedgeo    =  1.0                         stbetedgel    =  0.0                         stbetedgew    =  0.0
+ stbetedgelw   =  0.0                         psceedgel     =  0.0                         psceedgelexp  =  2.0
+ psceedgew     =  0.0                         pscebedgeo    =  0.0                         pscededgeo    =  0.0
+ cfedgel       =  0.0                         cfedgelexp    =  2.0                         cfedgew       =  0.0
+ cfdedgeo      =  0.0                         cfbedgeo      =  0.0                         fntedgeo      =  1.0
+ nfaedgelw     =  8e+22                       nfbedgelw     =  30000000.0                  nfcedgelw     =  0.0
+ efedgeo       =  1.0                         saref         =  1e-06                       sbref         =  1e-06
+ wlod          =  0.0                         kuo           =  0.0                         kvsat         =  0.0
+ tkuo          =  0.0                         lkuo          =  0.0                         wkuo          =  0.0
+ pkuo          =  0.0                         llodkuo       =  0.0                         wlodkuo       =  0.0
+ kvtho         =  0.0                         lkvtho        =  0.0                         wkvtho        =  0.0
+ pkvtho        =  0.0                         llodvth       =  0.0                         wlodvth       =  0.0
+ stetao        =  0.0                         lodetao       =  1.0                         scref         =  1e-06
+ web           =  0.0                         wec           =  0.0                         kvthoweo      =  0.0
+ kvthowel      =  0.0                         kvthowew      =  0.0                         kvthowelw     =  0.0
+ kuoweo        =  0.0                         kuowel        =  0.0                         kuowew        =  0.0
+ kuowelw       =  0.0                         trj           =  21.0                        swjunexp      =  0.0
+ imax          =  0.0020128                   frev          =  1000.0                      cjorbot       =  '0.00085856*sg13g2_hv_nmos_cjorbot'
+ cjorsti       =  '2.4557e-11*sg13g2_hv_nmos_cjorsti'                                        cjorgat       =  '1.3846e-11*sg13g2_hv_nmos_cjorgat'                                        vbirbot       =  0.74373
+ vbirsti       =  1.597                       vbirgat       =  0.6629                      pbot          =  0.27424
+ psti          =  0.16571                     pgat          =  0.1451                      cjorbotd      =  0.001
+ cjorstid      =  1e-09                       cjorgatd      =  1e-09                       vbirbotd      =  1.0
+ vbirstid      =  1.0                         vbirgatd      =  1.0                         pbotd         =  0.5
+ pstid         =  0.5                         pgatd         =  0.5                         phigbot       =  1.1984
+ phigsti       =  1.006                       phiggat       =  0.3                         idsatrbot     =  5.397e-08
+ idsatrsti     =  4.0612e-15                  idsatrgat     =  0.0                         csrhbot       =  100.0
+ csrhsti       =  0.0001                      csrhgat       =  0.0001                      xjunsti       =  1.61e-08
+ xjungat       =  6.134e-07                   phigbotd      =  1.16                        phigstid      =  1.16
+ phiggatd      =  1.16                        idsatrbotd    =  1e-12                       idsatrstid    =  1e-18
+ idsatrgatd    =  1e-18                       csrhbotd      =  100.0                       csrhstid      =  0.0001
+ csrhgatd      =  0.0001                      xjunstid      =  1e-07                       xjungatd      =  1e-07
+ ctatbot       =  100.0                       ctatsti       =  0.0001                      ctatgat       =  0.0001
+ mefftatbot    =  0.25                        mefftatsti    =  0.25                        mefftatgat    =  0.25
+ ctatbotd      =  100.0                       ctatstid      =  0.0001                      ctatgatd      =  0.0001
+ mefftatbotd   =  0.25                        mefftatstid   =  0.25                        mefftatgatd   =  0.25
+ cbbtbot       =  1e-12                       cbbtsti       =  1e-21                       cbbtgat       =  1e-18
+ fbbtrbot      =  1000000000.0                fbbtrsti      =  1000000000.0                fbbtrgat      =  1000000000.0
+ stfbbtbot     = -0.001                       stfbbtsti     = -0.001                       stfbbtgat     = -0.001
+ cbbtbotd      =  1e-12                       cbbtstid      =  1e-18                       cbbtgatd      =  1e-18
+ fbbtrbotd     =  1000000000.0                fbbtrstid     =  1000000000.0                fbbtrgatd     =  1000000000.0
+ stfbbtbotd    = -0.001                       stfbbtstid    = -0.001                       stfbbtgatd    = -0.001
+ vbrbot        =  10.0                        vbrsti        =  10.0                        vbrgat        =  10.0
+ pbrbot        =  4.0                         pbrsti        =  4.0                         pbrgat        =  4.0
+ vbrbotd       =  10.0                        vbrstid       =  10.0                        vbrgatd       =  10.0
+ pbrbotd       =  4.0                         pbrstid       =  4.0                         pbrgatd       =  4.0
+ vjunref       =  2.5                         fjunq         =  0.03                        vjunrefd      =  2.5
+ fjunqd        =  0.03                        rint          =  3.0856e-12
+ rvpoly        =  0.0                         dlsil         =  0.0
+ rsh           =  0.0                         rshd          =  0.0
+ cfrw          =  'pre_layout * 1.2e-16/ng'
+ rshg          =  '20.0'                      rgo           =  '35.0'
+ rbulko        =  '0.002 * ng/w'              rwello        =  '0.002 * ng/w'
+ rjunso        =  '5000.0 * l/w'              rjundo        =  '5000.0 * l/w'
+ SWSOA = 'SWSOA'
