device = "MPB_1"
offset_mv = 2.0
