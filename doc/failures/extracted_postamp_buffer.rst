Bandwidth lost to the drawn post-amplifier and buffer
=====================================================

``layout/postamp.py`` and ``layout/obuf.py`` draw both blocks with every matched pair interdigitated and mirrored
about the centre line, so that each half of a differential net carries the same wiring. Extracted, the
post-amplifier's outputs carry 4.2 fF each and its inputs 2.1 fF, and the buffer's outputs 7.1 to 7.2 fF and its
inputs 2.1 to 2.2 fF (``signoff extract signoff/BLOCK.toml BLOCK``). Most of it is the coupling between the
devices' own source, drain and gate strips, which the schematic does not see: the pair's drain strips against its
tail strips, the follower sources against their drain strips, and the sinks' interleaved drains. The schematics had
3 fF on each output and nothing on the inputs.

Each block meets its own row at every corner with the others on the schematic (``signoff run
signoff/postamp.toml``, ``signoff run signoff/obuf.toml``). In the receiver, with the core, post-amplifier and buffer
extracted and the bias and cancellation loop on the schematic, the margins at ss_hot are mostly gone:

=========================================  =======================  ==========================
figure at ss_hot                           schematic, wire loads    three blocks extracted
=========================================  =======================  ==========================
``ac.bw_ghz``                              3.169 GHz                3.024 GHz
``ac.postamp_bw_ghz``                      6.993 GHz                6.191 GHz
``ac_light.bw_ghz`` at 200 uA              3.080 GHz                2.942 GHz (row ``bw_light`` missed)
=========================================  =======================  ==========================

The figures come from ``signoff sim signoff/hairo.toml ac --corner ss_hot`` and ``signoff sim signoff/hairo.toml
ac_light --corner ss_hot``, before and after the two blocks had their layout keys. At tt the bandwidth falls from
3.589 to 3.434 GHz. With only the post-amplifier drawn the receiver gave 3.123 GHz, with only the buffer drawn
3.124 GHz. The buffer costs the post-amplifier bandwidth too: its followers are less bootstrapped near the buffer's
own pole, so their input capacitance grows.

Attempts, each judged by the block's own bench at ss_hot on its extracted netlist:

1. Output tracks of the post-amplifier 0.6 um apart between the pair and the PMOS row: 6.57 GHz. Apart by 1.2 um:
   6.69 GHz, the drawing that stands. Apart by 1.8 and 2.4 um: 6.66 and 6.63 GHz, since the strips between the rows
   grow longer.
2. The loads 0.8, 1.0, 1.2, 1.4, 2.0, 2.4 and 3.0 um above the vdd track of the PMOS row: 4.48, 4.32, 4.29, 4.29,
   4.34, 4.38 and 4.45 fF on outp. Nearer, the load heads couple to vdd, farther their drops grow. 1.4 um stands.
3. Buffer output tracks 0.6, 1.2 and 1.8 um apart: 5.43, 5.54 and 5.52 GHz, with 3.2, 2.3 and 2.3 fF between outp
   and outn. 1.2 um stands. The rest of that coupling is in the followers and the sink rows.
4. The buffer's vdd track one track farther from inn: inn 2.16 fF against inp 2.13 fF (was 2.21 against 2.16).

The schematic buffer never had the 12 GHz pole of the plan. In place, from v(amp_p, amp_n) to v(outp, outn) into
50 fF, it gives 6.0 GHz at ss_hot with its wire estimate and 6.2 GHz without (``signoff sim signoff/obuf.toml obuf
--corner ss_hot --schematic``), 5.54 GHz drawn. A copy of the receiver's ac deck with 4 and 8 fF added to each
50 fF load, run with ``signoff sim`` on a configuration outside ``signoff/`` and not kept, put the buffer at 5.29 and
5.07 GHz and the receiver at 3.000 and 2.974 GHz, so the buffer's row ``buffer_bw`` is bound at 5.3 GHz.

The bandwidth came back from the post-amplifier as a circuit, its pair degenerated between split tails, and the
buffer's followers were widened to 24 um for the wire on its outputs (``drawn_receiver_bandwidth.rst``).
