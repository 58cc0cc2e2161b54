"""Sentank oscillator IP support package."""
