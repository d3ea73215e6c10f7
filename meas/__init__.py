# ---------------------------------------------------------------------------
# meas  post-step measurements of the lontar-biquad benches
# ---------------------------------------------------------------------------
"""Measurements that the sign-off benches run on their ngspice raw files.

The package needs numpy only: the post steps run under the machine's
python3, which has no scipy.
"""


class MeasurementError(Exception):
    """A figure that cannot be measured from the data given."""
