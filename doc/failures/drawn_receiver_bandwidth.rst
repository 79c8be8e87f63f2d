Bandwidth of the drawn receiver
===============================

With every block drawn and the nets between them loaded from the floorplan, the receiver's bandwidth at ss_hot
fell to 2.94 GHz, under the 3 GHz of row ``bw``, and 2.86 GHz under 200 uA of DC light (row ``bw_light``). The core
alone had given 3.17 GHz. The post-amplifier's and the buffer's own strips couple to their outputs (4.2 and 7.1 fF
a side, ``extracted_postamp_buffer.rst``), and the wires between blocks add 3.5 fF on each core output and 7 fF on
each receiver output. The aim for the drawn receiver is 3.4 GHz at ss_hot.

The attempts below were judged on copies of the ``ac``, ``step`` and ``noise`` runs of ``signoff sim
signoff/hairo.toml`` at ss_hot, ff_hot and ff_cold, with the extracted netlists edited and run by ngspice outside
signoff. Those runs are not kept. The figure that stands comes from ``signoff sim signoff/hairo.toml ac --corner
ss_hot`` on the drawn receiver.

1. As drawn, with no change of circuit: 2.94 GHz at ss_hot, 55.5 dBOhm at ff_hot. Sensitivity of the bandwidth at
   ss_hot to the nets of the input stage showed the booster nodes X, Y and G3 as the costly ones (0.12 to 0.16 GHz
   each for their whole wiring) and IN as the cheapest (0.02 GHz for 19 fF).
2. Resizing with no new devices, 96 combinations of R_Y 1.2 times with R_X 0.65 times (which keeps
   ``step_in_ringing`` below its limit, while R_Y alone at 1.2 times gave 12.8% at ff_cold against 10%), R_O 0.85 to
   1 times, the post-amplifier's loads 0.7 to 1 times and tail 1 or 1.29 times, and the buffer's sinks and followers
   wider: at most 3.36 GHz at ss_hot, at 51.4 dBOhm at ff_hot, 1.4 dB above the limit of row ``zt``. Every step of
   transimpedance bought about 0.07 GHz per dB.
3. Capacitive degeneration of the post-amplifier: its pair split onto two tails, with 200 Ohm and two MIMs between
   them, the loads 0.85 times and the tail 0.8 mA. The zero of the degeneration returns at high frequency the gain
   that the resistor takes at low frequency, about 0.13 GHz per dB. With two 100 fF MIMs the drawn receiver gave
   3.33 GHz at ss_hot, but the step's overshoot at ff_cold was 15.5%, over the 15% of row ``step_out_overshoot``.
   With two 62 fF MIMs it gives 3.23 GHz, 12.6% overshoot, 52.7 dBOhm at ff_hot and 1.63 uA rms of noise at ff_hot
   (1.42 uA before), the drawing that stands. The buffer's followers were widened from 18 to 24 um at the same
   time, which holds the buffer's own row with the 7 fF output wire (5.49 GHz at ss_hot against 5.3 GHz in ``signoff run signoff/obuf.toml``).

Every binding row is met. The degeneration raises the integrated noise because the noise is divided by the
transimpedance at 100 MHz, which the resistor lowers, while the output noise above the zero keeps its gain, so the
noise stretch row (1.5 uA) is no longer met. The 3.4 GHz aim stands in ``signoff/pending`` as ``bw_margin`` with
3.23 GHz. A larger MIM trades overshoot at ff_cold for bandwidth at ss_hot, and more buffer current (0.5 mA a
side, sinks in 3 um fingers) would add about 0.08 GHz for 0.5 mW.
