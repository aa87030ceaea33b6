Static linearity
================

The converter's DNL and INL come from two sources. The real-number model converts a long ramp at each corner, from
its block simulations (``make linearity``). The transistor converter converts a slow ramp at typical, split into
eight segments that run side by side (``make ramp``, sweeps/ramp.toml). Each segment wakes up with its input held at
its first level, takes its own zero conversion, and then ramps by an eighth of an LSB a sample over 16.94 LSB,
overlapping the next segment by one LSB. Each transition is read from the hits below it in the segment that holds
it furthest from its ends, and DNL and INL follow as for the model, against the line through the first and the last
transition. Both records are too long for CI. With eight samples a code, a transition is placed to an eighth of
an LSB, so a DNL of +-0.125 LSB is the ramp's own resolution.

Before the residue's common mode was brought to the taps', the transistor ramp gave code widths alternating
between about 0.875 and 1.125 LSB over the whole range, and 0.75 and 1.25 LSB in places, and an INL of 0.57 LSB.
The stage comparators and the flash trip further out while the residue sits below the taps, so the codes that a
stage or flash decision closes are wider and their neighbours narrower. With the refresh level at the ladder's
mid-point and the replica bias, most code widths are exact to the ramp's resolution, the INL is 0.29 LSB, and
what remains is a few pockets of alternating widths of +-0.125 LSB and single codes of +-0.25 to 0.32 LSB. The
outer flash comparator still trips about 61 mV (a quarter of an LSB at the input) beyond its threshold at typical
in the comparator offset bench, because the OTA recovers slowly from the comparators' kickback, and this is the
likeliest source of what remains.

The model gives a DNL of 0.05 to 0.09 LSB at the three corners. It takes its comparators' common-mode term and its
flash trip points at the residue's common mode, which the block simulations put within 1 mV of the taps, and
from a 1 kohm source, so it leaves out the OTA's recovery from kickback that the transistor ramp still shows.

.. include:: linearity_ramp.inc

.. include:: linearity_ramp_first.inc

.. include:: linearity_model.inc
