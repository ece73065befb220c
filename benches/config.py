"""Corners of a sign-off configuration, those of its included limits file first."""

import tomllib


class ConfigError(Exception):
    pass


def load(path):
    with open(path, "rb") as handle:
        try:
            return tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ConfigError(f"{path}: {error}")


def corners(path):
    table = load(path)
    found = load(table["include"]).get("corner", []) if "include" in table else []
    found += table.get("corner", [])
    if not found:
        raise ConfigError(f"{path}: no [[corner]] entries")
    return found
