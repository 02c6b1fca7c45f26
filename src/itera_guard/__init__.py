"""Itera-Guard: a radiation-hardened cell library for IHP SG13G2."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
__all__ = ["ROOT"]


def read_yaml(path, error: type[Exception], missing: str = "not found"):
    """Read a YAML file; a missing or malformed file raises `error` naming the file and the fault."""
    import yaml

    try:
        return yaml.safe_load(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: {missing}") from None
    except yaml.YAMLError as e:
        raise error(f"{path}: not valid YAML: {e}") from None


def read_gds(path, error: type[Exception], what: str = "GDS"):
    """Read a GDS into a klayout.db.Layout; a missing or unreadable file raises `error` naming it."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {what} not found")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise error(f"{path}: unreadable GDS: {e}") from None
    return ly
