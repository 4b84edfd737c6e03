"""Measurements on ngspice results for the Polaris-ldo benches."""
