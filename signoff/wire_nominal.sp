* wire load of every local net as drawn in the schematics: the corner's cwire
.param wire_factor=1
