* mismatch parameters of a made-up lv NMOS, for the mismatch tests
.param sg13g2_lv_nmos_delvto_mm  = 0.0040
.param sg13g2_lv_nmos_factuo_mm  = 0.0050
.param sg13g2_lv_nmos_dw_mm      = 4e-9
.param sg13g2_lv_nmos_dl_mm      = 2e-9
