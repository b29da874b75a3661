* run state: bias on, fast charge released, driver on, slices on from the deck's setting (pwr)
vbias_on bias_on_s 0 {vdig}
rbias_on bias_on_s bias_on 50
vfc fc_s 0 0
rfc fc_s fc 50
vdrv_on drv_on_s 0 {vdig}
rdrv_on drv_on_s drv_on 50
vsl1 sl1_s 0 {setting >= 1 ? vdig : 0}
rsl1 sl1_s sl1 50
vsl2 sl2_s 0 {setting >= 2 ? vdig : 0}
rsl2 sl2_s sl2 50
vsl3 sl3_s 0 {setting >= 3 ? vdig : 0}
rsl3 sl3_s sl3 50
