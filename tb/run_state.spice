* Logic inputs of the RF path held static in run, as the sequencer leaves them: bias on, fast charge
* released, driver on; 50 ohm sources at VDIG levels.
vbias_on bias_on_s 0 {vdig}
rbias_on bias_on_s bias_on 50
vfc fc_s 0 0
rfc fc_s fc 50
vdrv_on drv_on_s 0 {vdig}
rdrv_on drv_on_s drv_on 50
