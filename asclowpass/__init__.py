"""asclowpass: measurements on the 1 kHz Gm-C low-pass filter's simulations."""
