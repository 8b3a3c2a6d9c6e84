device = "MN4"
offset_mv = 2.0
