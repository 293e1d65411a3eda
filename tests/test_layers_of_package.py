# Layers of the package

import ast

from conftest import ROOT

PACKAGE = ROOT / "emmcoil"
TAP = "emmcoil.draw.tap"
HELPERS = "emmcoil.draw.drawing"


def module_names():
    """Every module under emmcoil/ by its dotted name, with its file."""
    found = {}
    for path in sorted(PACKAGE.rglob("*.py")):
        parts = path.relative_to(ROOT).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def imports_of(name, path, modules):
    """{module of emmcoil: names taken from it} for every import of a module, those in functions too."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    result = {}
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name in modules:
                    result.setdefault(alias.name, set())
        elif isinstance(node, ast.ImportFrom):
            base = package.rsplit(".", node.level - 1)[0] if node.level else ""
            source = ".".join(part for part in (base, node.module) if part)
            for alias in node.names:
                if f"{source}.{alias.name}" in modules:
                    result.setdefault(f"{source}.{alias.name}", set())
                elif source in modules:
                    result.setdefault(source, set()).add(alias.name)
    return result


def graph_of_package():
    modules = module_names()
    return {name: imports_of(name, path, modules) for name, path in modules.items()}


def defined_in(name):
    """Names that a module of emmcoil defines at its top level."""
    found = set()
    for node in ast.parse(module_names()[name].read_text()).body:
        if isinstance(node, (ast.FunctionDef, ast.ClassDef)):
            found.add(node.name)
        elif isinstance(node, ast.Assign):
            found.update(target.id for target in node.targets if isinstance(target, ast.Name))
    return found


def upward(graph):
    return [f"{name} imports {target}" for name, targets in graph.items() for target in targets
            if name.startswith("emmcoil.model") and target.startswith("emmcoil.draw")]


def cycles(graph):
    """Import loops, each as the modules along it, found by a depth-first walk."""
    found, done = [], set()

    def walk(name, path):
        if name in path:
            found.append(" -> ".join(path[path.index(name):] + [name]))
            return
        if name in done:
            return
        for target in sorted(graph.get(name, ())):
            walk(target, path + [name])
        done.add(name)

    for name in sorted(graph):
        walk(name, [])
    return found


def borrowed(graph, tap_names, helper_names):
    """Names that a module takes from the tap module although the tap module does not draw them."""
    return [f"{name} takes {item} from {TAP}" for name, targets in graph.items() if name != TAP
            for item in sorted(targets.get(TAP, ())) if item not in tap_names or item in helper_names]


def test_package_depends_only_downwards():
    graph = graph_of_package()
    print(f"{len(graph)} modules, {sum(len(targets) for targets in graph.values())} imports within emmcoil")

    # Confirm that relative imports resolve
    assert graph["emmcoil.draw.mos"][TAP] == {"least_side", "tie"}

    # Check the three rules
    faults = upward(graph) + cycles(graph) + borrowed(graph, defined_in(TAP), defined_in(HELPERS))
    print(*faults, sep="\n")
    assert faults == []


def test_the_check_fails_on_a_bad_graph():
    # Plant one fault of each rule
    graph = {
        "emmcoil.model.capacitance": {"emmcoil.model.substrate": set()},
        "emmcoil.model.substrate": {"emmcoil.model.capacitance": set()},
        "emmcoil.model.timing": {"emmcoil.draw.spiral": set()},
        "emmcoil.draw.mos": {TAP: {"snap", "tie"}},
    }
    faults = upward(graph) + cycles(graph) + borrowed(graph, {"draw", "tie"}, {"snap"})
    print(*faults, sep="\n")
    assert faults == [
        "emmcoil.model.timing imports emmcoil.draw.spiral",
        "emmcoil.model.capacitance -> emmcoil.model.substrate -> emmcoil.model.capacitance",
        f"emmcoil.draw.mos takes snap from {TAP}",
    ]
