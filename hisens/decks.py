"""SPICE deck templates from decks/, filled with string.Template."""

from string import Template

from .kit import ROOT

FOLDER = ROOT / "decks"


class DeckError(Exception):
    pass


def render(name, **fields):
    """The deck decks/NAME.sp with every $field filled; a missing field is an error."""
    path = FOLDER / f"{name}.sp"
    if not path.exists():
        raise DeckError(f"no deck template {path}")
    try:
        return Template(path.read_text()).substitute(
            {key: "\n".join(value) if isinstance(value, (list, tuple)) else value
             for key, value in fields.items()})
    except (KeyError, ValueError) as err:
        raise DeckError(f"deck template {name}: field {err} is not filled") from err
