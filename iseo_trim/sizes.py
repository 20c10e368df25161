import tomllib
from pathlib import Path


class SizesError(ValueError):
    pass


def load(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SizesError(f"{path}: sizes file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None
    return Sizes(path, data)


class Sizes:
    """Typed look-ups into a sizes file; every failure names the file and the key."""

    def __init__(self, path, data):
        self.path = path
        self.data = data

    def _get(self, key):
        node = self.data
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise SizesError(f"{self.path}: key {key} is missing")
            node = node[part]
        return node

    def length(self, key, low=0.13, high=100.0):
        """A dimension in um."""
        value = self._get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizesError(f"{self.path}: key {key} must be a number of um, got {value!r}")
        if not low <= value <= high:
            raise SizesError(f"{self.path}: key {key} = {value} is outside {low} to {high} um")
        if abs(round(value / 0.005) * 0.005 - value) > 1e-9:
            raise SizesError(f"{self.path}: key {key} = {value} is off the 0.005 um grid")
        return float(value)

    def count(self, key, low=1, high=1000):
        value = self._get(key)
        if isinstance(value, bool) or not isinstance(value, int):
            raise SizesError(f"{self.path}: key {key} must be a whole number, got {value!r}")
        if not low <= value <= high:
            raise SizesError(f"{self.path}: key {key} = {value} is outside {low} to {high}")
        return value

    def choice(self, key, options):
        """A named option, one of options."""
        value = self._get(key)
        if value not in options:
            raise SizesError(f"{self.path}: key {key} must be one of {', '.join(options)}, got {value!r}")
        return value


def dump(data, path, header):
    """Write nested tables of numbers back as TOML, tables after the plain keys of each level.

    The design table alone also holds names, the options that choose a topology."""
    lines = [f"# {line}" for line in header]

    def value(item, prefix):
        if prefix == "design" and isinstance(item, str) and item.isidentifier():
            return f'"{item}"'
        if isinstance(item, bool) or not isinstance(item, (int, float)):
            raise SizesError(f"{path}: only numbers can be written, got {item!r}")
        return repr(item)

    def table(node, prefix):
        plain = [(key, item) for key, item in node.items() if not isinstance(item, dict)]
        if plain or not prefix:
            lines.append("")
            if prefix:
                lines.append(f"[{prefix}]")
            lines.extend(f"{key} = {value(item, prefix)}" for key, item in plain)
        for key, item in node.items():
            if isinstance(item, dict):
                table(item, f"{prefix}.{key}" if prefix else key)

    table(data, "")
    Path(path).write_text("\n".join(lines).replace("\n\n\n", "\n\n") + "\n")
