Static linearity
================

The converter's DNL and INL come from two sources. The real-number model converts a long ramp at each corner, from
its block simulations (``make linearity``). The transistor converter converts a slow ramp at typical, split into
eight segments that run side by side (``make ramp``, sweeps/ramp.toml). Each segment wakes up with its input held at
its first level, takes its own zero conversion, and then ramps by an eighth of an LSB a sample over 16.94 LSB,
overlapping the next segment by one LSB. Each transition is read from the hits below it in the segment that holds
it furthest from its ends, and DNL and INL follow as for the model, against the line through the first and the last
transition. Both records are too long for CI.

.. include:: linearity_ramp.inc

.. include:: linearity_ramp_first.inc

.. include:: linearity_model.inc
