# ============================================================================
# bandwidth.py : -3 dB bandwidth referred to the 20 MHz gain
# ============================================================================
"""Usage: python3 measure/bandwidth.py FILE   (wrdata: frequency [Hz], gain [dB])

The gain at 20 MHz (interpolated in log f) is the reference, clear of the
AC coupling's high-pass.  bw_mhz: the first frequency above 20 MHz where the
gain falls below reference - 3 dB, interpolated linearly in log f between
the two points around the crossing.  No crossing in the sweep: fail.
"""
import argparse
import sys

import numpy as np

import sweepfile

REFERENCE_HZ = 20e6
DROP_DB = 3.0
FEWEST = 5


def bandwidth(frequency, gain):
    """Figures of an AC sweep as a dict: bw_mhz, gain_ref_db."""
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=float)
    if frequency.size != gain.size:
        raise ValueError(f"{frequency.size} frequencies but {gain.size} gains")
    if frequency.size < FEWEST:
        raise ValueError(f"{frequency.size} points, at least {FEWEST} needed")
    if not (np.isfinite(frequency).all() and np.isfinite(gain).all()):
        raise ValueError("NaN or inf in the sweep")
    sweepfile.check_rising(frequency, "frequency")
    if frequency[0] <= 0:
        raise ValueError(f"frequency {frequency[0]:g} Hz: a log sweep needs positive frequencies")
    if not frequency[0] <= REFERENCE_HZ < frequency[-1]:
        raise ValueError(f"the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz) does not hold the "
                         f"{REFERENCE_HZ / 1e6:g} MHz reference and points above it")
    log = np.log10(frequency)
    log_reference = np.log10(REFERENCE_HZ)
    reference = float(np.interp(log_reference, log, gain))
    limit = reference - DROP_DB
    below = np.flatnonzero((frequency > REFERENCE_HZ) & (gain < limit))
    if not below.size:
        raise ValueError(f"the gain stays above {limit:.3f} dB (reference {reference:.3f} dB - 3) up to "
                         f"{frequency[-1] / 1e6:g} MHz: bandwidth unknown")
    after = int(below[0])
    if frequency[after - 1] > REFERENCE_HZ:
        log_before, gain_before = log[after - 1], gain[after - 1]
    else:
        log_before, gain_before = log_reference, reference
    share = (gain_before - limit) / (gain_before - gain[after])
    crossing = log_before + share * (log[after] - log_before)
    return {"bw_mhz": float(10 ** crossing / 1e6), "gain_ref_db": reference}


def measure(path):
    return sweepfile.measured(path, 1, bandwidth)


def main(argv=None):
    parser = argparse.ArgumentParser(description="-3 dB bandwidth referred to the 20 MHz gain")
    parser.add_argument("file", help="wrdata file: frequency [Hz], gain [dB]")
    args = parser.parse_args(argv)
    return sweepfile.run(lambda: measure(args.file))


if __name__ == "__main__":
    sys.exit(main())
