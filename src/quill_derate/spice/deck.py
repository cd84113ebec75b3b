import re

_SLOT = re.compile(r"\{\{(\w+)\}\}")


def render(text: str, **values) -> str:
    """Fill {{name}} slots of a deck template; every slot must be given."""
    missing = sorted({name for name in _SLOT.findall(text) if name not in values})
    if missing:
        raise KeyError(f"deck template slots without a value: {', '.join(missing)}")
    return _SLOT.sub(lambda match: str(values[match.group(1)]), text)


def number(value: float) -> str:
    return f"{value:.9g}"
