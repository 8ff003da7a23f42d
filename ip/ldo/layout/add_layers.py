import os
import sys
import tempfile

try:
    import klayout.db as db
except ImportError as error:
    sys.exit(f"add_layers: error: the klayout Python module is not installed ({error}); nothing written")

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# magic writes rppd and rhigh without these; the kit's pcells put both over the pSD area
ADDED = {"rppd": [EXTBLOCK], "rhigh": [EXTBLOCK, NSD]}


class LayerError(Exception):
    pass


def resistor_kind(cell_name):
    kind, _, suffix = cell_name.partition("_")
    return kind if kind in ADDED and suffix else None


def add_layers(source):
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        raise LayerError(f"cannot read {source}: {error}")
    if len(layout.top_cells()) != 1:
        raise LayerError(f"{source}: expected one top cell, found {len(layout.top_cells())}")

    psd = layout.layer(*PSD)
    count = 0
    for cell in layout.each_cell():
        kind = resistor_kind(cell.name)
        if kind is None:
            continue
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            raise LayerError(f"{source}: {cell.name} has no pSD to cover")
        for layer in ADDED[kind]:
            cell.shapes(layout.layer(*layer)).insert(region)
        count += 1
    return layout, count


def write(layout, target):
    # klayout takes the format from the name, so the file beside the target ends in .gds
    folder = os.path.dirname(os.path.abspath(target))
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".add_layers.", suffix=".gds")
    os.close(handle)
    try:
        layout.write(temporary)
        os.replace(temporary, target)
    except BaseException:
        os.unlink(temporary)
        raise


def main(argv):
    if len(argv) != 3:
        print("usage: add_layers.py MAGIC_GDS OUTPUT_GDS", file=sys.stderr)
        return 2
    source, target = argv[1:]
    try:
        layout, count = add_layers(source)
        write(layout, target)
    except LayerError as error:
        print(f"add_layers: error: {error}; nothing written", file=sys.stderr)
        return 1
    except (OSError, RuntimeError) as error:
        print(f"add_layers: error: cannot write {target}: {error}; nothing written", file=sys.stderr)
        return 1
    print(f"{target}: layers added to {count} resistor cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
