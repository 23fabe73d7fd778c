TT = "tt"
