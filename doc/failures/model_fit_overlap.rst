Booster coupling counted twice in the fit
=========================================

The booster's ac coupling sets the low end of the input admittance and of the input stage's transimpedance near
0.3 to 0.8 MHz. The low and high ends were first fitted apart, each on its own band, but the coupling's tail still
shifts the input admittance by about 1% at 50 MHz, where the high band starts. The high-end fit took that share in,
and the model then carried it twice, once in each term. On a synthetic receiver of known blocks the booster zero of
the input came back 3.5% low (5.98 against 6.2 GHz).

The two ends are now fitted in turn, four passes, each with the other's fitted share taken out of its data. Every
parameter of the synthetic receiver then comes back within 0.06%.

Found by ``python3 -m pytest -q tests`` (``test_every_parameter_fitted_back_from_the_runs`` in
``tests/test_model_fit.py``) before the fix.
