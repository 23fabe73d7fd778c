BAD = False
