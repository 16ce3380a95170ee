"""Emmol design scripts."""
