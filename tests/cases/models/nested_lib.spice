.lib "top.spice" tt
