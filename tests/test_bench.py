# ==============================================================================
# test_bench.py -- probe insertion, node names and trial clocks
# ==============================================================================
import unittest

from bench import loops, ngspice, trim

NETLIST = """
.subckt inner vdd vss a b
xcore vdd vss a b a b core
m1 a b vss vss nmos
.ends inner
.subckt outer vdd vss p n
xin vdd vss p mid inner
cw mid vss 10f
.ends outer
xdut vdd 0 pin nin outer
"""


class Probe(unittest.TestCase):
    def test_whole_instance_moves(self):
        text = ngspice.insert_probe(NETLIST, "inner", "a", ["xcore"], "t")
        self.assertIn("xcore vdd vss a_t b a_t b core", text)
        self.assertIn("vprobe_t a_t a dc 0 ac {probe_v_t}", text)
        self.assertIn("iprobe_t 0 a dc 0 ac {probe_i_t}", text)
        self.assertIn("m1 a b vss vss nmos", text)

    def test_one_pin_moves(self):
        text = ngspice.insert_probe(NETLIST, "inner", "a", ["xcore:5"], "t")
        self.assertIn("xcore vdd vss a b a_t b core", text)

    def test_wrong_net_pin_or_cell(self):
        with self.assertRaises(ngspice.SimulationError):
            ngspice.insert_probe(NETLIST, "inner", "a", ["xcore:4"], "t")
        with self.assertRaises(ngspice.SimulationError):
            ngspice.insert_probe(NETLIST, "inner", "vdd", ["m1"], "t")
        with self.assertRaises(ngspice.SimulationError):
            ngspice.insert_probe(NETLIST, "nokit_cell", "a", ["xcore"], "t")


class NodeName(unittest.TestCase):
    chain = [(None, "xdut", "outer"), ("outer", "xin", "inner")]

    def test_port_climbs_to_the_top(self):
        self.assertEqual(ngspice.node_name(NETLIST, self.chain, "a"), "pin")

    def test_port_stops_at_an_inner_net(self):
        self.assertEqual(ngspice.node_name(NETLIST, self.chain, "b"), "xdut.mid")

    def test_internal_net(self):
        self.assertEqual(ngspice.node_name(NETLIST, self.chain, "a_t"), "xdut.xin.a_t")


class Loops(unittest.TestCase):
    def test_shared_break_points(self):
        items = [loops.Break("one", "pm_x", "inner", [("a", ["xcore"])]),
                 loops.Break("two", "pm_x", "inner", [("a", ["xcore"])], settings={"settle_level": 1}),
                 loops.Break("three", "pm_y", "inner", [("b", ["m1"])])]
        self.assertEqual(list(loops.probe_tags(items).values()), ["p0", "p1"])


class Trim(unittest.TestCase):
    def test_trial_edges(self):
        self.assertEqual(trim.trial_edges(), {4: 19, 3: 27, 2: 35, 1: 43, 0: 51})


if __name__ == "__main__":
    unittest.main()
