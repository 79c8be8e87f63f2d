HAIRO ac under DC light: transimpedance, bandwidth and peaking with the cancellation loop sinking ipd_dc
.include benches/receiver.inc

* photodiode current
ipd 0 pd dc {ipd_dc} ac 1

.include benches/ac.inc
.end
