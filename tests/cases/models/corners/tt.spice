.param tt_corner=1
