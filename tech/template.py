"""The template's values for the Python checks, read from tech/template.tcl by tclsh itself
(the Tcl file stays the one home of every rule and grid number).

    from template import T
    T.rule("m1_space")     # 0.14 (m1.2)
    T.site_w, T.row_h, T.gx, T.gy, T.pin_rows ...   # the variables of glimmet::tpl
"""
import os
import subprocess

TCL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "template.tcl")

_DUMP = r"""
source [lindex $argv 0]
namespace eval glimmet::tpl {
    foreach {k v} $rules { puts "rule\t$k\t$v" }
    foreach n [info vars ::glimmet::tpl::*] {
        set k [namespace tail $n]
        if {$k ne "rules" && ![array exists $n]} { puts "var\t$k\t[set $n]" }
    }
}
"""


def _num(v):
    try:
        return int(v)
    except ValueError:
        try:
            return float(v)
        except ValueError:
            return v


class Template:
    def __init__(self, path=TCL):
        out = subprocess.run(["tclsh"], input=_DUMP.replace("[lindex $argv 0]", "{%s}" % path),
                             capture_output=True, text=True, check=True).stdout
        self.rules, self.vars = {}, {}
        for line in out.splitlines():
            kind, k, v = line.split("\t", 2)
            if kind == "rule":
                self.rules[k] = _num(v)
            else:
                self.vars[k] = [_num(x) for x in v.split()] if " " in v else _num(v)

    def rule(self, name):
        return self.rules[name]

    def __getattr__(self, name):
        try:
            return self.__dict__["vars"][name]
        except KeyError:
            raise AttributeError(f"{name} is not a variable of {TCL}") from None

    def xs(self, width):
        """the vertical routing tracks (site centres) inside a cell of this width"""
        n = int(round(width / self.site_w))
        return [round(self.site_w / 2 + self.site_w * k, 4) for k in range(n)]

    def ys(self, height=None):
        """the met1 horizontal tracks inside a row"""
        h = self.row_h if height is None else height
        pitch = 2 * self.gy
        return [round(self.gy + pitch * m, 4) for m in range(int(round(h / pitch)))]


T = Template()
