"""Checked reading of a signoff run's spec/values.csv and of the TOML files, for the table scripts."""

import csv
import math
import tomllib

HEADER = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def value_records(path):
    """(file:line, row, where, value, unit, netlist) of every line, after the header, field count and number are checked."""
    records = []
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            reader = csv.reader(stream)
            if next(reader, None) != HEADER:
                raise TableError(f"{path}:1: the header is not {','.join(HEADER)}")
            for fields in reader:
                at = f"{path}:{reader.line_num}"
                if len(fields) != len(HEADER):
                    raise TableError(f"{at}: {len(fields)} fields where {len(HEADER)} are expected")
                row, where, text, unit, netlist = fields
                try:
                    value = float(text)
                except ValueError:
                    raise TableError(f"{at}: value {text!r} is not a number") from None
                if not math.isfinite(value):
                    raise TableError(f"{at}: value {text} is not finite")
                records.append((at, row, where, value, unit, netlist))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise TableError(f"{path}: {error}") from None
    return records


def value_lines(path):
    """(file:line, row, where, value) of every line of values.csv, checked as in value_records."""
    return [record[:4] for record in value_records(path)]
