def subcircuits(path):
    """element parameters of every subcircuit in a spice file"""
    found, name = {}, None
    with open(path) as deck:
        for line in deck:
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                found[name] = {}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                found[name][words[0]] = dict(word.split("=") for word in words if "=" in word)
    return found


def microns(value):
    return float(value.rstrip("u"))
