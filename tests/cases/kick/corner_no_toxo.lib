* hv MOS typical corner with the oxide thickness factors left out
.LIB mos_tt
  .param sg13g2_hv_nmos_vfbo   = 1.0
  .param sg13g2_hv_nmos_mueo   = 1.0780
  .param sg13g2_hv_nmos_dphiblw= 0.8712
.ENDL mos_tt
