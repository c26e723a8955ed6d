from .waves import WaveError

# A conversion samples at cycle 2 and its valid pulse, one cycle long, starts
# at cycle 14, so the middle of the pulse is 6.25 us after the sampling edge.
SAMPLE_TO_VALID = 6.25e-6
SETTLED_AFTER = 50e-6


def wake_error(readings, wake, settled_after=SETTLED_AFTER):
    """(error, second, settled, after) for the readings after one wake.

    readings are (time of the valid pulse's middle, code). The second
    conversion after enable gives the first valid reading. It is compared with
    the first conversion sampled at least settled_after after wake, which must
    agree within 1 LSB with the conversion after it.
    """
    awake = sorted((when, code) for when, code in readings if when > wake)
    if not awake:
        raise WaveError("no reading after wake")
    second = awake[0][1]
    late = [index for index, (when, _) in enumerate(awake)
            if when - SAMPLE_TO_VALID >= wake + settled_after]
    if not late:
        raise WaveError(f"no conversion sampled {settled_after * 1e6:g} us after wake")
    index = late[0]
    if index + 1 >= len(awake):
        raise WaveError("no conversion after the settled one to confirm it")
    settled, after = awake[index][1], awake[index + 1][1]
    if abs(settled - after) > 1:
        raise WaveError(f"settled code {settled} and the next {after} differ by more than 1 LSB")
    return abs(second - settled), second, settled, after
