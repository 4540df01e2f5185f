"""Inner eye of the overload bench, from the second bit after the burst.

Post script: reads overload.txt in $SIGNOFF_DIR and prints eye_mv.
"""

import sys

from meas import eye, prbs

# the first bit after the burst may be lost
SKIP_BITS = 1


def main():
    t0 = (prbs.LEAD_NS + prbs.BURST_NS) * 1e-9
    return eye.report("overload.txt", prbs.overload_sequence(), t0, SKIP_BITS, "overload")


if __name__ == "__main__":
    sys.exit(main())
