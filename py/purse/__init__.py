"""Purse: orchestration and analysis for the purse_* blocks."""
