"""Characterisation of ECRL cells with ngspice, and the Liberty it writes."""


class CharError(Exception):
    pass
