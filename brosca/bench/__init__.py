"""Figure scripts of the BROSCA benches: each reads its bench's raw files and prints figures."""
