v@PIN@ @PIN@ 0 pwl(0 {start_@PIN@} {tstart} {start_@PIN@} {tend} {end_@PIN@})
