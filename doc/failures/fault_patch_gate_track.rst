Power-down fault in the bias layout
===================================

The planted fault puts the reference sink's gate on vss. Changing only the gate's net in ``layout/bias.py`` stopped
the script: its gate bar pins into the mirror channel, which had no vss track (``mirror: no track for vss``). With
the bar moved above, the cascode channel's cp and vss tracks met on one level.

Fix: the patch gives the mirror channel a vss track and ties it to the ring as the cascode and output channels'
tracks are. The patched bias is then DRC clean and LVS matched against the patched cell (``signoff run
signoff/bias.toml`` on a patched copy), and the fault is caught by ``off_current`` at every corner.
