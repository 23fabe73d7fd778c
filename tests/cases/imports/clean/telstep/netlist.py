from telstep.equations import switch
import telstep.corners


def ron(width):
    return switch.ron_ohm(width, telstep.corners.TT)
