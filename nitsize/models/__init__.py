"""Circuit models: the error amplifier and the regulator's loop, from the gm/ID tables"""
