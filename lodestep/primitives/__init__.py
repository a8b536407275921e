"""Each primitive module holds PARAMS (the signed-off instance), draw(canvas, **params) for the layout
and schematic(**params), the context of its netlist template."""


def parameters(module, overrides="", base=None):
    values = {**module.PARAMS, **(base or {})}
    for item in filter(None, overrides.split(",")):
        key, _, value = item.partition("=")
        if key not in values:
            raise KeyError(f"{module.__name__} has no parameter {key}")
        kind = type(values[key])
        values[key] = value.lower() in ("1", "true", "yes") if kind is bool else kind(value)
    return values
