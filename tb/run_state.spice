* run state: bias on, fast charge released, driver on
vbias_on bias_on_s 0 {vdig}
rbias_on bias_on_s bias_on 50
vfc fc_s 0 0
rfc fc_s fc 50
vdrv_on drv_on_s 0 {vdig}
rdrv_on drv_on_s drv_on 50
