"""Per-device noise"""

import re

import numpy as np

from measure.rawfile import RawFileError

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")

# the sum of the listed powers must give back the total to this share
SUM_TOLERANCE = 0.01


def read_contributions(path):
    """Return (frequency, onoise, inoise, {element: output noise in V/rtHz}).

    An element is an entry such as onoise.m.xdut.xcore.xmo2p1.msky130_fd_pr__nfet_01v8 whose name
    does not extend another entry's name by '.' or '_' (those are its parts, such as .1overf or
    _thermal). The list fails unless the element powers add up to the total output power.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RawFileError(f"cannot read noise contributions {path}: {error.strerror}") from None

    # read every name = value line
    values = {}
    for line in lines:
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise RawFileError(f"noise contributions {path} have an unreadable line: {line.strip()[:60]}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RawFileError(f"noise contributions {path} have a value that is not a number: "
                               f"{line.strip()[:60]}") from None

    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise RawFileError(f"noise contributions {path} lack {name}")
    onoise = values.pop("onoise_spectrum")
    inoise = values.pop("inoise_spectrum")
    frequency = values.pop("frequency")
    if not (onoise > 0 and inoise > 0 and np.isfinite(onoise) and np.isfinite(inoise)):
        raise RawFileError(f"noise contributions {path} hold a total that is not positive")

    # keep the elements, not their parts
    names = {name for name in values if name.startswith(("onoise.", "onoise_"))}
    elements = {name: values[name] for name in sorted(names) if not _is_part(name, names)}
    if not elements:
        raise RawFileError(f"noise contributions {path} list no device")
    if any(not np.isfinite(value) or value < 0 for value in elements.values()):
        raise RawFileError(f"noise contributions {path} hold a device value that is not a noise density")

    total = float(np.sqrt(sum(value ** 2 for value in elements.values())))
    if abs(total - onoise) > SUM_TOLERANCE * onoise:
        raise RawFileError(f"noise contributions {path} add up to {total:.4g} V/rtHz, "
                           f"not the total {onoise:.4g} V/rtHz")
    return frequency, onoise, inoise, elements


def _is_part(name, names):
    return any(name[:cut] in names for cut, character in enumerate(name) if character in "._")


def device_name(element):
    """A short device name: onoise.m.xdut.xcore.xmo2p1.msky130_fd_pr__nfet_01v8 gives xcore.xmo2p1."""
    parts = element[len("onoise."):].split(".")[1:]
    if parts and parts[0] == "xdut":
        parts = parts[1:]
    if len(parts) > 1 and parts[-1].startswith("msky130"):
        parts = parts[:-1]
    return ".".join(parts)


def largest(elements, onoise, inoise, count=5):
    """The largest contributors as (name, input-referred V/rtHz, share of the output power)."""
    gain = onoise / inoise
    ranked = sorted(elements.items(), key=lambda item: item[1], reverse=True)[:count]
    return [(device_name(name), value / gain, (value / onoise) ** 2) for name, value in ranked]


def block_shares(elements, onoise):
    """Share of the output power of each top-level instance, largest first."""
    shares = {}
    for name, value in elements.items():
        block = device_name(name).split(".")[0]
        shares[block] = shares.get(block, 0.0) + (value / onoise) ** 2
    return sorted(shares.items(), key=lambda item: item[1], reverse=True)
