# A design file cut off in the middle of a table header

[block
name = "capmult"
m = 9
