"""Array compiler: patterns, units, tiler, rings, netlister, LEF writer."""
