"""The board package: IBIS file, AMI parameter file, AMI library and receiver data in one folder."""
import argparse
import pathlib
import shutil
import sys

from mekar import ami, ibis, spice

ROOT = spice.ROOT
CORNERS = ("typical", "slow", "fast")
DATA = ROOT / "ami" / "data"
DEFAULT_CORNER = "typical"


class ViewsError(RuntimeError):
    pass


def data_name(corner):
    return f"mekar_rx_{corner}.txt"


def sources(library):
    found = [ibis.IBIS_FILE, ami.AMI_FILE, pathlib.Path(library)] + [DATA / data_name(corner) for corner in CORNERS]
    missing = [str(path) for path in found if not path.is_file()]
    if missing:
        raise ViewsError(f"missing {', '.join(missing)}; make ibis, make ami and make ami-data write them")
    return found


def rx_data_default(ami_file):
    """The rx_data value that the parameter file gives, through pyibis-ami's parser."""
    from pyibisami.ami.configurator import AMIParamConfigurator

    configurator = AMIParamConfigurator(pathlib.Path(ami_file).read_text())
    if configurator.ami_parsing_errors:
        raise ViewsError(f"{ami_file} does not parse: {configurator.ami_parsing_errors}")
    try:
        return str(configurator.input_ami_params["rx_data"]).strip('"')
    except KeyError:
        raise ViewsError(f"{ami_file} has no rx_data parameter") from None


def check(folder):
    """The IBIS file in the folder parses and everything it and its .ami name lies beside it."""
    from pyibisami.ibis.file import IBISModel

    folder = pathlib.Path(folder)
    ibs = folder / ibis.IBIS_FILE.name
    if not ibs.is_file():
        raise ViewsError(f"no {ibs}")
    model = IBISModel(str(ibs))
    if model.ibis_parsing_errors != "Success!":
        raise ViewsError(f"{ibs} does not parse: {model.ibis_parsing_errors}")
    found = model.get_model(ibis.MODEL)
    named = [found.dll_file, found.ami_file]
    for name in named:
        if not name or not (folder / name).is_file():
            raise ViewsError(f"{ibs} names {name!r}, which is not in {folder}")
    default = rx_data_default(folder / found.ami_file)
    if default != data_name(DEFAULT_CORNER):
        raise ViewsError(f"rx_data defaults to {default!r}, not {data_name(DEFAULT_CORNER)}")
    for corner in CORNERS:
        if not (folder / data_name(corner)).is_file():
            raise ViewsError(f"no {data_name(corner)} in {folder}")
    return named + [data_name(corner) for corner in CORNERS]


def gather(out, library):
    files = sources(library)
    out = pathlib.Path(out)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    for path in files:
        shutil.copy2(path, out / path.name)
    return check(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out")
    parser.add_argument("--library", default=str(ROOT / "build" / "ami" / ami.LIBRARY))
    args = parser.parse_args(argv)
    for name in gather(args.out, args.library):
        print(f"{args.out}/{name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ViewsError, OSError) as error:
        print(f"views: {error}", file=sys.stderr)
        sys.exit(1)
