"""almgain gain model."""
