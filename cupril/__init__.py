"""Cupril potentiostat macro: electrode ladder, measurements and trim."""
