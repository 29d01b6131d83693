"""Rolvane bias current generator, measurement helpers."""
