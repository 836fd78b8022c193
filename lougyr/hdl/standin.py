"""A stand-in for the part of Hdl21 that the generators use, netlisted through a Jinja2 template.

Numbers, port order, instance order and the text follow Hdl21 7 and vlsirtools' SPICE netlister,
so that lougyr.netlist treats both alike.
"""

import dataclasses
import decimal
from pathlib import Path

import jinja2

TEMPLATE = "spice.j2"


class StandInError(Exception):
    pass


# numbers

@dataclasses.dataclass(frozen=True)
class Literal:
    text: str


@dataclasses.dataclass(frozen=True)
class Prefixed:
    number: decimal.Decimal
    prefix: str = ""

    def __str__(self):
        return _decimal_text(self.number) + self.prefix


class _Prefix:
    def __init__(self, symbol):
        self.symbol = symbol

    def __rmul__(self, number):
        return Prefixed(_decimal(number), self.symbol)

    __mul__ = __rmul__


class prefix:
    µ = _Prefix("u")


def _decimal(number):
    if isinstance(number, bool) or not isinstance(number, (int, float, decimal.Decimal)):
        raise StandInError(f"{number!r} is not a number")
    if isinstance(number, float):
        # as pydantic turns a float into a Decimal
        return decimal.Decimal(str(number))
    return decimal.Decimal(number)


def _decimal_text(number):
    if number == int(number):
        return str(int(number))
    return str(number)


class Scalar:
    """A dtype: numbers become Prefixed, text a Literal."""

    @staticmethod
    def convert(value):
        if isinstance(value, (Prefixed, Literal)):
            return value
        if isinstance(value, str):
            try:
                return Prefixed(decimal.Decimal(value))
            except decimal.InvalidOperation:
                return Literal(value)
        return Prefixed(_decimal(value))


def _convert(dtype, value):
    if dtype is Scalar:
        return Scalar.convert(value)
    if dtype is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise StandInError(f"{value!r} is not a float")
        return float(value)
    raise StandInError(f"the stand-in has no dtype {dtype!r}")


def value_text(value):
    """A parameter value as vlsirtools writes it, before the quotes."""
    if isinstance(value, Prefixed):
        return str(value)
    if isinstance(value, Literal):
        return value.text
    if isinstance(value, float):
        return str(value)
    if isinstance(value, int):
        return str(value)
    raise StandInError(f"{value!r} can't be netlisted")


# parameters

_NO_DEFAULT = object()


@dataclasses.dataclass(frozen=True)
class Param:
    dtype: type
    desc: str = ""
    default: object = _NO_DEFAULT


def paramclass(cls):
    """Fields in the order of the class body; each instance holds converted values."""
    fields = {name: value for name, value in vars(cls).items() if isinstance(value, Param)}

    def __init__(self, **values):
        unknown = set(values) - set(fields)
        if unknown:
            raise StandInError(f"{cls.__name__} has no parameter {', '.join(sorted(unknown))}")
        for name, param in fields.items():
            if name in values:
                value = _convert(param.dtype, values[name])
            elif param.default is not _NO_DEFAULT:
                value = param.default if isinstance(param.default, Literal) else _convert(param.dtype, param.default)
            else:
                raise StandInError(f"{cls.__name__} needs {name}")
            object.__setattr__(self, name, value)

    def __setattr__(self, name, value):
        raise StandInError(f"{cls.__name__} is frozen")

    def items(self):
        return [(name, getattr(self, name)) for name in fields]

    body = {"__init__": __init__, "__setattr__": __setattr__, "items": items, "fields": tuple(fields),
            "__doc__": cls.__doc__, "__module__": cls.__module__}
    return type(cls.__name__, (), body)


# circuits

class Signal:
    def __init__(self, name=None):
        self.name = name


class Port(Signal):
    pass


class Instance:
    def __init__(self, of, params, connections):
        self.of = of
        self.params = params
        self.connections = connections
        self.name = None


class _Call:
    """An external module with its parameters, waiting for its connections."""

    def __init__(self, module, params):
        self.module = module
        self.params = params

    def __call__(self, **connections):
        self.module.check(connections)
        return Instance(self.module, self.params, connections)


class _Ports:
    def check(self, connections):
        unknown = set(connections) - set(self.ports)
        if unknown:
            raise StandInError(f"{self.name} has no port {', '.join(sorted(unknown))}")


class ExternalModule(_Ports):
    def __init__(self, name, port_list, paramtype):
        self.name = name
        self.port_list = list(port_list)
        self.paramtype = paramtype

    @property
    def ports(self):
        return [port.name for port in self.port_list]

    def __call__(self, params=None):
        if params is None:
            params = self.paramtype()
        if type(params) is not self.paramtype:
            raise StandInError(f"{self.name} takes {self.paramtype.__name__}, not {type(params).__name__}")
        return _Call(self, params)


class Module(_Ports):
    def __init__(self, name=None):
        object.__setattr__(self, "name", name)
        object.__setattr__(self, "_ports", [])
        object.__setattr__(self, "_signals", {})
        object.__setattr__(self, "_instances", [])

    def __setattr__(self, attribute, value):
        if isinstance(value, Signal):
            if value.name is None:
                value.name = attribute
            if value.name in self._signals and self._signals[value.name] is not value:
                raise StandInError(f"{self.name} has two signals named {value.name}")
            self._signals[value.name] = value
            if isinstance(value, Port):
                self._ports.append(value)
        elif isinstance(value, Instance):
            if value.name is not None:
                raise StandInError(f"instance {value.name} is placed twice")
            value.name = attribute
            self._instances.append(value)
        elif attribute in ("name",):
            pass
        else:
            raise StandInError(f"{self.name}.{attribute}: a module holds signals, ports and instances")
        object.__setattr__(self, attribute, value)

    @property
    def ports(self):
        return [port.name for port in self._ports]

    def __call__(self, **connections):
        self.check(connections)
        return Instance(self, None, connections)


# netlisting

def _modules(top):
    """Every Module under top, each before the first that instantiates it."""
    order, names = [], {}

    def visit(module):
        if any(found is module for found in order):
            return
        if module.name in names:
            raise StandInError(f"two different modules are named {module.name}")
        for instance in module._instances:
            if isinstance(instance.of, Module):
                visit(instance.of)
        names[module.name] = module
        order.append(module)

    visit(top)
    return order


def _connection(module, instance, port):
    if port not in instance.connections:
        raise StandInError(f"port {port} of {instance.name} in {module.name} is not connected")
    signal = instance.connections[port]
    if not isinstance(signal, Signal) or module._signals.get(signal.name) is not signal:
        raise StandInError(f"{instance.name}.{port} in {module.name} connects to a signal outside the module")
    return signal.name


def _view(module):
    instances = []
    for instance in module._instances:
        params = [] if instance.params is None else [(name, value_text(value)) for name, value in instance.params.items()]
        instances.append({"name": instance.name, "model": instance.of.name, "params": params,
                          "nets": [_connection(module, instance, port) for port in instance.of.ports]})
    return {"name": module.name, "ports": module.ports, "instances": instances}


def _template():
    folder = Path(__file__).parent
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True, autoescape=False)
    return environment.get_template(TEMPLATE)


def netlist(module, dest, fmt="spice"):
    if fmt != "spice":
        raise StandInError(f"the stand-in writes spice only, not {fmt}")
    dest.write(_template().render(modules=[_view(found) for found in _modules(module)]))
