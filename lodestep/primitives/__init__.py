"""Each primitive module holds PARAMS (the signed-off instance), draw(canvas, **params) for the layout
and schematic(**params), the context of its netlist template."""


BOOLEANS = {"1": True, "true": True, "yes": True, "0": False, "false": False, "no": False}


def parameters(module, overrides="", base=None):
    values = {**module.PARAMS, **(base or {})}
    for item in filter(None, overrides.split(",")):
        key, _, value = item.partition("=")
        if key not in values:
            raise KeyError(f"{module.__name__} has no parameter {key}")
        kind = type(values[key])
        if kind is bool:
            if value.lower() not in BOOLEANS:
                raise ValueError(f"{module.__name__}: {key}={value} is neither true nor false")
            values[key] = BOOLEANS[value.lower()]
        else:
            values[key] = kind(value)
    return values
