HAIRO ac: transimpedance, bandwidth and peaking
.include benches/receiver.inc

* photodiode current
ipd 0 pd dc 0 ac 1

.include benches/ac.inc
.end
