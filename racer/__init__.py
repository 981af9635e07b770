"""RACER: sizing and sign-off of a charge-redistribution capacitance-difference readout."""
__version__ = "0.1.0"
