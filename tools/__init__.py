"""Post scripts of the benches: ngspice raw files in, sign-off figures out."""
