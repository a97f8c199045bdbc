# ==============================================================================
#  grid_file.py -- table files on a regular grid
# ==============================================================================

from pathlib import Path

import numpy as np


class GmidError(Exception):
    pass


def write(path, made_by, title, axes, values):
    """One row a grid point: axis values, then quantities, through a temporary name."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# made by: {made_by}", f"# {title}", "# " + " ".join(list(axes) + list(values))]
    grid = np.meshgrid(*axes.values(), indexing="ij")
    columns = [axis.ravel() for axis in grid] + [value.ravel() for value in values.values()]
    for row in zip(*columns):
        lines.append(" ".join([f"{value:g}" for value in row[:len(axes)]] +
                              [f"{value:.7g}" for value in row[len(axes):]]))
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
    return path


def read(path, command, axis_names, quantity_names):
    """Title line, axes and values of a file made by COMMAND; a garbled file is an error."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise GmidError(f"no slice file {path}")
    if len(lines) < 4 or not lines[0].startswith(f"# made by: {command}"):
        raise GmidError(f"{path}: no 'made by' line")
    names = list(axis_names) + list(quantity_names)
    if lines[2].split()[1:] != names:
        raise GmidError(f"{path}: columns are not {' '.join(names)}")
    try:
        data = np.array([[float(text) for text in line.split()] for line in lines[3:]])
    except ValueError as error:
        raise GmidError(f"{path}: unparsed value ({error})")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise GmidError(f"{path}: a row does not have {len(names)} columns")

    axes = {axis: np.unique(data[:, index]) for index, axis in enumerate(axis_names)}
    shape = tuple(len(axes[axis]) for axis in axis_names)
    if int(np.prod(shape)) != len(data):
        raise GmidError(f"{path}: {len(data)} rows do not fill a grid of {shape}")
    grid = np.meshgrid(*axes.values(), indexing="ij")
    for index, axis in enumerate(axis_names):
        if not np.array_equal(data[:, index], grid[index].ravel()):
            raise GmidError(f"{path}: rows are not in grid order")
    values = {name: data[:, len(axis_names) + index].reshape(shape)
              for index, name in enumerate(quantity_names)}
    return lines[1][2:], axes, values


def save(path, header, axes, values):
    """HEADER fields, axes and values in an npz file, through a temporary name."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial.npz")
    np.savez(partial, **header,
             **{f"axis_{name}": axis for name, axis in axes.items()},
             **{f"value_{name}": value for name, value in values.items()})
    partial.replace(path)


def load(path, identity, fields, axis_names, quantity_names):
    """Fields, axes and values of an npz file whose IDENTITY fields match; else an error."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"no table {path}; run make tables")
    try:
        with np.load(path, allow_pickle=False) as data:
            found = {key: str(data[key]) for key in identity}
            if found != identity:
                raise GmidError(f"{path} holds {' at '.join(found.values())}")
            header = {key: float(data[key]) for key in fields}
            axes = {name: data[f"axis_{name}"] for name in axis_names}
            values = {name: data[f"value_{name}"] for name in quantity_names}
    except GmidError:
        raise
    except Exception as error:
        raise GmidError(f"cannot read {path}: {error}")
    return header, axes, values
