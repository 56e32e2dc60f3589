"""The part of ngspice's control language that the code decks' scripts use, run in Python.

let, if/else/end, echo with $& substitution, and meas ... when v(node)=0 rise=n td=t answered by
a test's edge function; alter records a bit source's new level; stop, tran, resume and wrdata
do nothing. Enough to run a deck's script against a made-up circuit with a known answer.
"""

import math
import re


class Script:
    def __init__(self, edges):
        """edges(node, rise, after, values) gives the time of the rise-th rising edge of node after
        the time given, the script's variables at hand, or None where there is none."""
        self.edges = edges
        self.values = {}
        self.echoed = []
        self.levels = {}

    def substitute(self, line):
        return re.sub(r"\$&(\w+)", lambda match: f"{self.values[match.group(1)]:.12g}", line)

    def evaluate(self, expression):
        names = {"floor": math.floor, "abs": abs, "ln": math.log, "exp": math.exp} | self.values
        return float(eval(expression, {"__builtins__": {}}, names))

    def condition(self, text):
        text = text.replace("<>", "!=")
        text = re.sub(r"(?<![<>=!])=(?!=)", "==", text)
        return bool(self.evaluate(text))

    def run(self, lines):
        taken = [True]
        for raw in lines:
            line = raw.strip()
            word = line.split()[0] if line else ""
            if word == "if":
                taken.append(taken[-1] and self.condition(line[2:]))
                continue
            if word == "else":
                taken[-1] = not taken[-1] and taken[-2]
                continue
            if word == "end":
                taken.pop()
                continue
            if not taken[-1]:
                continue
            if word == "let":
                name, expression = self.substitute(line)[3:].split("=", 1)
                self.values[name.strip()] = self.evaluate(expression)
            elif word == "echo":
                self.echoed.append(self.substitute(line[5:]))
            elif word == "meas":
                match = re.fullmatch(r"meas tran (\w+) when v\((\w+)\)=0 rise=(\S+) td=(\S+)", self.substitute(line))
                if not match:
                    raise ValueError(f"unread meas: {line}")
                found = self.edges(match.group(2), int(float(match.group(3))), float(match.group(4)), self.values)
                if found is not None:
                    self.values[match.group(1)] = found
            elif word == "alter":
                match = re.fullmatch(r"alter @v_(\w+)\[pulse\] = \[ (\S+) (\S+) (\S+) .*\]", self.substitute(line))
                if not match:
                    raise ValueError(f"unread alter: {line}")
                self.levels[match.group(1)] = float(match.group(3))
            elif word not in ("stop", "tran", "resume", "wrdata"):
                raise ValueError(f"unknown command: {line}")
        if len(taken) != 1:
            raise ValueError("if without end")
        return self


def code(values, name, width, vddl):
    """A code from its bit sources' levels in the script's lv_ variables (each the bit's inverse)."""
    return sum(int(values[f"lv_{name}{bit}"] < vddl / 2) << bit for bit in range(width))
