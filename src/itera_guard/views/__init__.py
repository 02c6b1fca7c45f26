"""Physical views written from the final GDS: LEF, pin access."""
