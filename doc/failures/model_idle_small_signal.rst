.. ----------------------------------------------------------------------------
.. model_idle_small_signal.rst  model undershoot far off at ff_hot
.. ----------------------------------------------------------------------------

Model undershoot far off at ff_hot
==================================

The first cut of the model took the amplifier and buffer figures at the no-load point alone
and ran the load step on them. It came within 8 % of the transistors at four corners, but at
ff_hot it gave 87.9 mV against 39.5 mV, 123 % off, and its load regulation was 54 mV against
the 21 mV of the regulator's own operating points (``signoff sim signoff/citron_rail.toml model
--corner ff_hot``).

At ff_hot and no load ``ea`` idles at 1.78 V, 0.2 V under VIN, where the fold mirror's output
device has little drain voltage and the amplifier's output resistance is low. The step moves
``ea`` down by 0.54 V, into the range where the output resistance and the gain recover. The
no-load figures held for the whole swing therefore gave the loop far too little DC gain.

The model now takes gm, ro, c1, the buffer's gain and its pole at each of the five loads of
the block runs and interpolates them in ``ea``. The amplifier's input error counts the fb move
that the new ``ea`` level needs, the integral of 1 / (gm ro) over ``ea``, and the gate's
settled move is the integral of the buffer's gain. With the mirror pole and the fitted gate
pole that came after it, the model gives 38.8 mV against 39.5 mV at ff_hot and 21.2 mV of load
regulation against 20.9 mV, and every corner comes within 3.3 % (the datasheet, section 6).
