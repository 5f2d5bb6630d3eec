# ------------------------------------------------------------------------------
# subckt_text.py: instances of a rendered subcircuit, for the tests
# ------------------------------------------------------------------------------


def parse(text):
    """Subckt header, and instances by name as (nodes, model, parameters)."""
    header, instances = None, {}
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            header = words
        elif words[0].upper().startswith("X"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            instances[words[0]] = (plain[:-1], plain[-1], params)
    return header, instances
