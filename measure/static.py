"""Wake-up time and offset from a converter's output codes."""

MID_CODE = 64


def wake_time(release, samples, ideal, tolerance=1.0):
    """Time from release to the first valid code within tolerance (in lsb) of ideal.

    ideal is a function of the sample's time giving the ideal code there (not rounded).
    """
    for sample in samples:
        if sample.issued <= release or not sample.valid:
            continue
        if abs(sample.code - ideal(sample.time)) <= tolerance:
            return sample.issued - release
    raise ValueError("no valid code came within tolerance of ideal after the release")
