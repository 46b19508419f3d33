import datetime
import json
import sys

try:
    import yaml
except ImportError:
    sys.stderr.write("python3 has no yaml module; install PyYAML (Debian's python3-yaml)\n")
    sys.exit(1)


def scalar_text(value):
    if value is None:
        return "null", ""
    if isinstance(value, bool):
        return "bool", "true" if value else "false"
    if isinstance(value, int):
        return "int", str(value)
    if isinstance(value, float):
        return "float", repr(value)
    if isinstance(value, str):
        return "string", value
    if isinstance(value, (datetime.date, datetime.datetime)):
        return "timestamp", value.isoformat()
    raise TypeError(f"a YAML value of type {type(value).__name__} is not read")


# A mapping whose keys YAML 1.1 did not all read as text, such as an
# unquoted on or 1, lists the text of those keys third.
def tagged(node, where):
    if isinstance(node, dict):
        mapping = {}
        others = []
        for key, value in node.items():
            if isinstance(key, (dict, list, tuple)):
                raise TypeError(f"{where}: a key that is not a single value is not read")
            kind, name = scalar_text(key)
            if kind != "string":
                others.append(name)
            mapping[name] = tagged(value, f"{where} {name}".strip())
        if others:
            return ["mapping", mapping, others]
        return ["mapping", mapping]
    if isinstance(node, (list, tuple)):
        return ["sequence", [tagged(item, where) for item in node]]
    return list(scalar_text(node))


def main():
    path = sys.argv[1]
    try:
        with open(path, encoding="utf-8") as stream:
            tree = yaml.safe_load(stream)
    except OSError as error:
        sys.stderr.write(f"cannot read the file: {error.strerror}\n")
        return 1
    except UnicodeDecodeError:
        sys.stderr.write("the file is not UTF-8 text\n")
        return 1
    except yaml.YAMLError as error:
        sys.stderr.write("the YAML does not parse: " + " ".join(str(error).split()) + "\n")
        return 1
    except RecursionError:
        sys.stderr.write("the YAML nests too deep to read\n")
        return 1

    # PyYAML builds a list or mapping that holds itself, as from a: &a [*a],
    # and only the walk through it recurses without end. A tree nested too
    # deep fails above, in PyYAML's composer, whose stack grows at least as
    # fast.
    try:
        result = tagged(tree, "")
    except TypeError as error:
        sys.stderr.write(f"{error}\n")
        return 1
    except RecursionError:
        sys.stderr.write("an alias refers to its own node, so the tree has no end\n")
        return 1
    sys.stdout.buffer.write(json.dumps(result, ensure_ascii=False).encode("utf-8"))
    return 0


sys.exit(main())
