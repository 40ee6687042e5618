"""Measurements and helpers of the lake-ember cold-start IP."""
