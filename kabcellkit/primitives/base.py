# ============================================================================
# base.py  Common parameter checks and template rendering
# ============================================================================

import math
from pathlib import Path

import jinja2

KIT = "sky130A"
TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

# Smallest drawn sizes of the kit's devices, in um
MINIMUM = {
    "nfet_01v8": {"w": 0.42, "l": 0.15},
    "pfet_01v8": {"w": 0.42, "l": 0.15},
}

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                  undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True)


class ParameterError(ValueError):
    pass


class Primitive:
    required = ()
    template = None

    def __init__(self, name, kit=KIT, **parameters):
        self.name = name
        self.kit = kit
        self.parameters = parameters

    def __getattr__(self, key):
        parameters = self.__dict__.get("parameters", {})
        if key in parameters:
            return parameters[key]
        raise AttributeError(key)

    # ------------------------------------------------------------------------
    # Checks
    # ------------------------------------------------------------------------

    def check(self):
        if self.kit != KIT:
            raise ParameterError(f"{self.name}: kit {self.kit!r} is not supported, only {KIT}")
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ParameterError(f"cell name {self.name!r} is not a plain identifier")
        for key in self.required:
            if self.parameters.get(key) is None:
                raise ParameterError(f"{self.name}: parameter {key} is missing")
        self.check_parameters()

    def check_parameters(self):
        pass

    def check_number(self, key, minimum=None, integer=False):
        value = self.parameters[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{self.name}: {key} = {value!r} is not a number")
        if integer:
            if value != int(value):
                raise ParameterError(f"{self.name}: {key} = {value} is not a whole number")
            self.parameters[key] = value = int(value)
        if minimum is not None and value < minimum - 1e-9:
            raise ParameterError(f"{self.name}: {key} = {value} is below the minimum of {minimum}")

    def check_grid(self, key, value=None):
        value = self.parameters[key] if value is None else value
        # the kit's grid is 5 nm
        if abs(round(value * 200) - value * 200) > 1e-6:
            raise ParameterError(f"{self.name}: {key} = {value} is off the 5 nm grid")

    def check_size(self, device):
        if device not in MINIMUM:
            raise ParameterError(f"{self.name}: device {device!r} is not one of {sorted(MINIMUM)}")
        for key in ("w", "l"):
            self.check_number(key, MINIMUM[device][key])
            self.check_grid(key)

    # ------------------------------------------------------------------------
    # Views
    # ------------------------------------------------------------------------

    def context(self):
        return dict(self.parameters, name=self.name)

    def spice(self):
        self.check()
        return _environment.get_template(self.template).render(**self.context())
