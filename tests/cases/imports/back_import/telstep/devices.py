SWITCH_CELLS = ("sw_series",)
