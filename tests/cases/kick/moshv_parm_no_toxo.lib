* hv NMOS model card with the gate oxide thickness left out
.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      tr            =  27.0                        dta           =  0.0
+ vfbo          = '-0.89839*sg13g2_hv_nmos_vfbo'            vfbl          =  0.15096                     vfbw          =  0.0017033
+ epsroxo       =  3.9                         nsubo         =  1.8552e+23
+ npo           =  3.897e+26                   npl           = -0.1215                      toxovo        =  '7.4256e-09*sg13g2_hv_nmos_toxovo'
+ toxovdo       =  2e-09                       lov           =  '6.3866e-08 -((1-pre_layout)*1e-08 )'                                      lovd          =  0.0
