# Trim rounding at an exact half code

Readings of 2.910 V at code 0 and 3.210 V at code 15 put 3.000 V exactly half-way between codes 4 and 5, but in binary floating point the fitted code came out as 4.4999999999999 and rounded down, while other readings with an exact half rounded up. The fitted code is now rounded to 1e-6 of a code before it is rounded half up, so every exact half in decimal readings goes to the higher code (the higher VHV). The trim tests hold three such cases in both orders.
