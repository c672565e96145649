"""Release 1: the 6-bit SCPA array."""
