Eye of the limiting receiver searched short of its latency
==========================================================

The first ``lrx_eye`` runs read the eye at dp/dn with ``hairo.eye``, which tries sampling delays from 0 to 2 unit
intervals past each bit. The chain's latency lies at the end of that range or beyond it. At tt (schematic of ``la``
and ``lrx_bias``, the front end extracted) 100 uA pp gave 427 mV at a delay of 398 ps, the last delay tried, and
20 uA pp gave 586 mV, more than the larger input. At 8 Gb/s the eye read -649 mV, because the latency of about
430 ps is more than two unit intervals of 125 ps.

``hairo.jitter`` now repeats the search of ``hairo.eye`` with the bit clock moved on by two unit intervals at a time,
up to a delay of 1.2 ns. The same runs then give 598 mV at 428 ps (100 uA pp), 595 mV at 402 ps (20 uA pp) and
543 mV at 429 ps at 8 Gb/s. The eye runs were lengthened to 21 ns (13.2 ns at 8 Gb/s), so that the last bits are
still sampled at a latency of 0.6 ns. The crossing jitter takes each crossing's phase within the bit and never
depended on the latency.
