* every wire load doubled, the layout-margin variant of make wire2
.param wire_factor=2
