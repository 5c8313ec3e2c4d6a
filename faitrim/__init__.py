"""faitrim: trim search, measurements and behavioural model of the faitrim bandgap reference."""
