kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -20
res = "wcs"
cap = "wcs"

[[spec]]
name = "zt"
figure = "ac.zt_dbohm"
min = 50
unit = "dBOhm"
about = "Transimpedance at 100 MHz"

[[spec]]
name = "noise"
figure = "noise.irn_ua"
max = 2
unit = "uA rms"
about = "Input-referred noise"

[[spec]]
name = "noise_stretch"
figure = "noise.irn_ua"
max = 1.4
unit = "uA rms"
stretch = true
about = "Input-referred noise, stretch"

[[spec]]
name = "eye"
figure = "eye.eye_mv"
min = 20
unit = "mV"
about = "Vertical eye opening"

[[spec]]
name = "eye_mismatch"
figure = "eye.eye_mv"
min = 20
unit = "mV"
samples = 3
about = "Vertical eye opening over the mismatch set"

[[spec]]
name = "loop_pm"
figure = "loop.pm_deg"
min = 60
unit = "deg"
at = {ipd_dc = [0, 200e-6]}
about = "Loop phase margin"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -10
max = 10
unit = "mV"
samples = 3
statistic = "3sigma"
about = "Output offset, mean +- 3 sigma"

[[spec]]
name = "model_bw"
figure = "model.bw_err_pct"
max = 10
unit = "%"
about = "Model bandwidth error. The model is fitted at each corner"

[[spec]]
name = "model_zt"
figure = "model.zt_dbohm"
min = 50
unit = "dBOhm"
about = "Transimpedance of the model"
