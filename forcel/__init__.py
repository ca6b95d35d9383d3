"""Forcel: product code of the complex gm-C channel filter (figures from simulations)."""
