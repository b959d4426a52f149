"""rufsar: scripts, measurements and bench runners of the SAR ADC."""
