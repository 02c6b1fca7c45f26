"""Itera-Guard: a radiation-hardened cell library for IHP SG13G2."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
__all__ = ["ROOT"]
