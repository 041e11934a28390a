"""Configuration of the 2 by 2 array from a routing description.

    avlatch config tb/array/xor.toml [--out DIR]

A description gives each used tile a table: its LUT function f of a and b, the track each input
takes (west or north), whether it uses the carry, and what it drives. It writes the 11 bits of
every tile and the array's live pairs, and computes the reference value of every live output
from the live inputs.
"""
import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .array import COLS, CUSE, EN_E, EN_S, ROWS, SEL_A, SEL_B, TILE_BITS, TRUTH, USE_E, USE_S

INPUTS = ("x_0", "x_1", "y_0", "y_1", "ci_0", "ci_1")        # bit order of the bench's masks
OUTPUTS = ("z_0", "z_1", "zs_0", "zs_1", "co_0", "co_1")
SIDES = ("west", "north")
TILE_KEYS = {"f", "a", "b", "carry", "drive"}


class ConfigError(Exception):
    """A description that cannot be configured, with the reason."""


def tile_key(r, c):
    return f"T{r}{c}"


def east_track(r, c):
    return f"z_{r}" if c == COLS - 1 else f"e_{r}"


def south_track(r, c):
    return f"zs_{c}" if r == ROWS - 1 else f"s_{c}"


def lut(expression, key):
    """The truth table of f(a, b) as {(a, b): value}, from an expression in a, b, 0, 1, ~ (or !),
    &, | and ^ with parentheses."""
    if not isinstance(expression, str) or not expression.strip():
        raise ConfigError(f"{key}: f must be an expression in a and b")
    if not re.fullmatch(r"[ab01~!&|^() \t]+", expression):
        raise ConfigError(f"{key}: f = {expression!r}: only a, b, 0, 1, ~, !, &, |, ^ and "
                          f"parentheses are allowed")
    code = expression.replace("!", "~")
    table = {}
    for a in (0, 1):
        for b in (0, 1):
            try:
                value = eval(code, {"__builtins__": {}}, {"a": a, "b": b})  # checked above
                table[(a, b)] = value & 1
            except (SyntaxError, TypeError, NameError):
                raise ConfigError(f"{key}: f = {expression!r} is not an expression") from None
    return table


@dataclass
class Tile:
    r: int
    c: int
    table: dict
    a: str
    b: str
    carry: bool
    drive: tuple


@dataclass
class Configuration:
    name: str
    tiles: dict                 # (r, c) -> Tile of each used tile
    bits: list                  # 11-bit word of each tile, index COLS * r + c
    live_inputs: tuple          # of INPUTS
    live_outputs: tuple         # of OUTPUTS

    def word(self, r, c):
        return self.bits[COLS * r + c]

    def outputs(self, values):
        """{live output: value} for {live input: value}: each tile's f and carry, from the
        description alone."""
        f, co = {}, {}
        for r in range(ROWS):
            for c in range(COLS):
                tile = self.tiles.get((r, c))
                if tile is None:
                    continue
                side = {"west": values.get(f"x_{r}") if c == 0 else f.get((r, c - 1)),
                        "north": values.get(f"y_{c}") if r == 0 else f.get((r - 1, c))}
                a, b = side[tile.a], side[tile.b]
                f[(r, c)] = tile.table[(a, b)]
                ci = (values.get(f"ci_{c}") if r == 0 else co.get((r - 1, c))) if tile.carry \
                    else a
                co[(r, c)] = int(a + b + ci >= 2)
        out = {}
        for name in self.live_outputs:
            kind, index = name.split("_")
            index = int(index)
            out[name] = {"z": f.get((index, COLS - 1)), "zs": f.get((ROWS - 1, index)),
                         "co": co.get((ROWS - 1, index))}[kind]
        return out


def read(path):
    """The parsed description of a file; a missing or garbled one is refused."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise ConfigError(f"no description: {err}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise ConfigError(f"{path}: not a description: {err}") from None
    return configure(data, Path(path).stem)


def _tile(key, entry, r, c):
    if not isinstance(entry, dict):
        raise ConfigError(f"{key} must be a table")
    unknown = sorted(set(entry) - TILE_KEYS)
    if unknown:
        raise ConfigError(f"{key}: unknown key {', '.join(unknown)} (a tile takes "
                          f"{', '.join(sorted(TILE_KEYS))})")
    for side in ("a", "b"):
        if side not in entry:
            raise ConfigError(f"{key}: input {side} has no source (west or north)")
        if entry[side] not in SIDES:
            raise ConfigError(f"{key}: input {side} = {entry[side]!r}: the source is west or north")
    carry = entry.get("carry", False)
    if not isinstance(carry, bool):
        raise ConfigError(f"{key}: carry = {carry!r}: true or false")
    drive = entry.get("drive", [])
    if not isinstance(drive, list) or not all(isinstance(t, str) for t in drive):
        raise ConfigError(f"{key}: drive must be a list of track names")
    if "f" not in entry:
        raise ConfigError(f"{key}: no LUT function f")
    return Tile(r, c, lut(entry["f"], key), entry["a"], entry["b"], carry, tuple(drive))


def configure(data, name="description"):
    """The Configuration of a parsed description, or the reason it is refused."""
    keys = {tile_key(r, c): (r, c) for r in range(ROWS) for c in range(COLS)}
    unknown = sorted(set(data) - set(keys))
    if unknown:
        raise ConfigError(f"unknown entry {', '.join(unknown)} (tiles are "
                          f"{', '.join(keys)})")
    tiles = {keys[k]: _tile(k, v, *keys[k]) for k, v in data.items()}
    if not tiles:
        raise ConfigError("no tile is used")

    # every track and array output, and the tile that may drive it
    reach = {}
    for r in range(ROWS):
        for c in range(COLS):
            reach[east_track(r, c)] = (r, c)
            reach[south_track(r, c)] = (r, c)
            if r == ROWS - 1:
                reach[f"co_{c}"] = (r, c)
    drivers = {}
    for (r, c), tile in sorted(tiles.items()):
        for track in tile.drive:
            if track not in reach:
                raise ConfigError(f"{tile_key(r, c)} drives {track!r}, which is no track of the "
                                  f"array ({', '.join(sorted(reach))})")
            drivers.setdefault(track, []).append((r, c))
    for track, who in sorted(drivers.items()):
        if len(who) > 1:
            raise ConfigError(f"track {track} has two drivers: "
                              f"{' and '.join(tile_key(*t) for t in who)}")
    for track, ((r, c),) in sorted(drivers.items()):
        if reach[track] != (r, c):
            raise ConfigError(f"{tile_key(r, c)} cannot drive {track}: only "
                              f"{tile_key(*reach[track])}'s switch box reaches it")

    # sources of the used inputs
    live_in = set()
    for (r, c), tile in sorted(tiles.items()):
        key = tile_key(r, c)
        for port, side in (("a", tile.a), ("b", tile.b)):
            if side == "west" and c == 0:
                live_in.add(f"x_{r}")
            elif side == "north" and r == 0:
                live_in.add(f"y_{c}")
            else:
                track = east_track(r, c - 1) if side == "west" else south_track(r - 1, c)
                if track not in drivers:
                    raise ConfigError(f"{key}: input {port} takes its {side} track {track}, "
                                      f"which no tile drives")
        if tile.carry:
            if r == 0:
                live_in.add(f"ci_{c}")
            elif (r - 1, c) not in tiles:
                raise ConfigError(f"{key} uses the carry, but {tile_key(r - 1, c)}, whose carry "
                                  f"it is, is not used")

    # receivers: a tile's east and south receivers are live when they take what it sends. A
    # tile that is not used keeps its configuration at 0 and so takes its west track as a and
    # its north track as b, with no acknowledge that a join waits for.
    def reads(r, c, side):
        tile = tiles.get((r, c))
        if tile is None:
            return True
        return side in (tile.a, tile.b)

    bits, live_out = [], []
    for r in range(ROWS):
        for c in range(COLS):
            tile = tiles.get((r, c))
            word = [0] * TILE_BITS
            if tile is None:
                bits.append(word)
                continue
            key = tile_key(r, c)
            east, south = east_track(r, c), south_track(r, c)
            use_e = use_s = False
            if east in tile.drive:
                if c == COLS - 1:
                    use_e = True
                elif reads(r, c + 1, "west"):
                    if (r, c + 1) not in tiles:
                        raise ConfigError(f"{key} drives {east} into {tile_key(r, c + 1)}, which "
                                          f"is not used: it would take the track as its input a "
                                          f"and {key}'s join could not wait for it")
                    use_e = True
            if south in tile.drive:
                if r == ROWS - 1:
                    use_s = True
                elif reads(r + 1, c, "north"):
                    if (r + 1, c) not in tiles:
                        raise ConfigError(f"{key} drives {south} into {tile_key(r + 1, c)}, "
                                          f"which is not used: it would take the track as its "
                                          f"input b and {key}'s join could not wait for it")
                    use_s = True
            if r == ROWS - 1 and f"co_{c}" in tile.drive:
                use_s = True
            if r < ROWS - 1 and (r + 1, c) in tiles and tiles[(r + 1, c)].carry:
                use_s = True
            if not (use_e or use_s):
                raise ConfigError(f"{key} is used, but nothing reads it: it drives no track "
                                  f"that a used tile or the environment takes, and no tile "
                                  f"uses its carry")
            for (a, b), value in tile.table.items():
                word[TRUTH[2 * a + b]] = value
            word[SEL_A] = int(tile.a == "north")
            word[SEL_B] = int(tile.b == "west")
            word[CUSE] = int(tile.carry)
            word[EN_E] = int(east in tile.drive)
            word[EN_S] = int(south in tile.drive)
            word[USE_E] = int(use_e)
            word[USE_S] = int(use_s)
            bits.append(word)
            live_out += [t for t in tile.drive if t in OUTPUTS]
    return Configuration(name, tiles, bits, tuple(i for i in INPUTS if i in live_in),
                         tuple(o for o in OUTPUTS if o in live_out))


def mask(names, order):
    return sum(1 << order.index(n) for n in names)


def config_mem(cfg):
    """The bench's configuration file: one line per tile, cfg_d[10:0] in binary, tile
    COLS * r + c on line COLS * r + c."""
    lines = [f"// {cfg.name}: cfg_d[10:0] of T00 T01 T10 T11, written by avlatch.fabric.config"]
    for word in cfg.bits:
        lines.append("".join(str(word[b]) for b in reversed(range(TILE_BITS))))
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="avlatch config", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("description")
    ap.add_argument("--out", help="write NAME.mem (the 44 bits) into this folder")
    args = ap.parse_args(argv)
    try:
        cfg = read(args.description)
    except ConfigError as err:
        print(f"avlatch config: error: {args.description}: {err}", file=sys.stderr)
        return 1
    for r in range(ROWS):
        for c in range(COLS):
            word = "".join(str(b) for b in reversed(cfg.word(r, c)))
            print(f"{tile_key(r, c)} cfg_d[10:0] = {word}")
    print(f"live inputs = {' '.join(cfg.live_inputs)}")
    print(f"live outputs = {' '.join(cfg.live_outputs)}")
    if args.out:
        Path(args.out).mkdir(parents=True, exist_ok=True)
        path = Path(args.out) / f"{cfg.name}.mem"
        path.write_text(config_mem(cfg))
        print(f"avlatch config: wrote {path}")
    return 0
