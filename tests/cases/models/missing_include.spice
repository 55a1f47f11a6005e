.include "inner/absent.spice"
