"""Dual-edge timing checker: setup and hold slack of register pairs behind DET clock gates."""


class CheckerError(ValueError):
    pass
