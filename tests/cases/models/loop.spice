.param loop=1
.include "loop.spice"
