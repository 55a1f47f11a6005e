v@PIN@ @PIN@ 0 pwl(0 {low_@PIN@} {tstart} {low_@PIN@} {t1} {high_@PIN@} {t2} {high_@PIN@} {t3} {low_@PIN@})
