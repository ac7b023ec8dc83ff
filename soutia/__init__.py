"""Sizing, device tables and measurements for the Soutia TIA."""
