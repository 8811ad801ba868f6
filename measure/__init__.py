"""ASHREF measurements: figures from simulated waveforms and sweeps."""
