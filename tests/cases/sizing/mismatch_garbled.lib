* the pmos threshold coefficient has two decimal points
.param sg13g2_hv_pmos_delvto_mm  = 0.00.45
.param sg13g2_hv_pmos_factuo_mm  = 0.004
.param sg13g2_hv_pmos_dw_mm      = 3e-9
.param sg13g2_hv_pmos_dl_mm      = 3e-9
