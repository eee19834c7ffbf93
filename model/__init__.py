"""Offset, trim residue and input noise of Majtrim, modelled from its devices."""
