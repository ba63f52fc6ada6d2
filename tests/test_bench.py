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


SCHEMATIC = """
.subckt part vdd vss vcm lp
m1 s1 g1 vdd vdd pfet
x2 s1 vcm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 $ reads vcm
x3 vdd vcm s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4
x4 vcmx vcm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
x5 s1 lp a a sky130_fd_pr__nfet_01v8 w=8 l=1
.ends part
.subckt stage vdd vss
xa vdd vss vcm lpp part
xb vcm lpp vss ref
.ends stage
"""

EXTRACTED = """
.subckt stage vdd vss
X0 xa_s1 vcm vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 w=2 l=4
X1 vdd vcm xa_s2 vdd sky130_fd_pr__pfet_01v8 ad=0.58 w=2 l=4
X2 xa_vcmx vcm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
X3 xa_s1 lpp xa_a xa_a sky130_fd_pr__nfet_01v8 w=8 l=1
X4 lpp vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22
Cw0 vcm vss 1e-15
.ends stage
"""


class Readers(unittest.TestCase):
    def test_gates_on_the_net_with_a_channel_on_the_nodes(self):
        self.assertEqual(ngspice.readers(SCHEMATIC, "part", "vcm", ("s1", "s2"), 2), ["x2:2", "x3:2"])
        self.assertEqual(ngspice.readers(EXTRACTED, "stage", "VCM", ("xa_s1", "xa_s2"), 2), ["X0:2", "X1:2"])
        self.assertEqual(ngspice.readers(EXTRACTED, "stage", "lpp", ("xa_s1",), 1), ["X3:2"])

    def test_wrong_net_or_count_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            ngspice.readers(EXTRACTED, "stage", "vcm", ("xa_s1", "xa_s2"), 3)
        with self.assertRaises(ngspice.SimulationError):
            ngspice.readers(EXTRACTED, "stage", "vcmx", ("xa_s1", "xa_s2"), 2)
        with self.assertRaises(ngspice.SimulationError):
            ngspice.readers(EXTRACTED, "stage", "vcm", ("s1", "s2"), 2)
        with self.assertRaises(ngspice.SimulationError):
            ngspice.readers(EXTRACTED, "nokit_stage", "vcm", ("xa_s1",), 1)

    def test_break_in_the_part_or_in_the_flat_cell(self):
        item = loops.Break("one", "pm_x", "stage", [("vcm", loops.Readers("xa", ("s1", "s2"), 2))])
        inner = loops.resolve(SCHEMATIC, item)
        self.assertEqual((inner.subckt, inner.points), ("part", [("vcm", ["x2:2", "x3:2"])]))
        flat = loops.resolve(EXTRACTED, item)
        self.assertEqual((flat.subckt, flat.points), ("stage", [("vcm", ["X0:2", "X1:2"])]))
        renamed = loops.resolve(SCHEMATIC, loops.Break("two", "pm_x", "stage", [("lpp", loops.Readers("xa", ("s1",), 1))]))
        self.assertEqual((renamed.subckt, renamed.points), ("part", [("lp", ["x5:2"])]))
        with self.assertRaises(ngspice.SimulationError):
            loops.resolve(EXTRACTED, loops.Break("three", "pm_x", "stage", [("vcm", loops.Readers("xa", ("s1",), 2))]))

    def test_probe_moves_only_the_readers(self):
        text = ngspice.insert_probe(EXTRACTED, "stage", "vcm", ["X0:2", "X1:2"], "t")
        self.assertIn("X0 xa_s1 vcm_t vdd vdd", text)
        self.assertIn("X1 vdd vcm_t xa_s2 vdd", text)
        self.assertIn("X2 xa_vcmx vcm vdd vdd", text)
        self.assertIn("Cw0 vcm vss 1e-15", text)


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


class Batches(unittest.TestCase):
    CHANNEL = """
.subckt gain_stage vdd vss lpp
m1 vdd lpp vss vss nmos
.ends gain_stage
.subckt linexa vdd vss
xgain vdd vss lp gain_stage
.ends linexa
xdut vdd 0 linexa
"""

    def items(self):
        return [loops.Break("one", "pm_x", "gain_stage", [("lpp", ["m1"])], settings={"gain_code": 0}),
                loops.Break("two", "pm_x", "gain_stage", [("lpp", ["m1"])]),
                loops.Break("three", "pm_x", "gain_stage", [("lpp", ["m1"])], settings={"gain_code": 0}),
                loops.Break("four", "pm_x", "gain_stage", [("lpp", ["m1"])], [-1], {"settle_level": 1})]

    def test_equal_settings_share_a_batch_and_defaults_come_last(self):
        names = [[item.name for item in items] for _, items in loops.batches(self.items())]
        self.assertEqual(names, [["one", "three"], ["four"], ["two"]])
        names = [[item.name for item in items] for _, items in loops.batches(self.items()[::-1])]
        self.assertEqual(names, [["four"], ["three", "one"], ["two"]])

    def test_one_reset_a_batch_and_probes_altered_in_place(self):
        items = self.items()
        tags = loops.probe_tags(items)
        text = loops.control(self.CHANNEL, items, tags)
        self.assertEqual(text.count("\nreset"), 3)
        self.assertIn("alter @v.xdut.xgain.vprobe_p0[acmag] = -1", text)
        self.assertIn("alter @i.xdut.xgain.iprobe_p0[acmag] = 1", text)
        self.assertNotIn("alterparam probe", text)
        self.assertTrue(text.split("\nop\n")[0].endswith("destroy all"))

    def test_closing_point_returns_to_the_defaults(self):
        items = self.items()[:1]
        text = loops.control(self.CHANNEL, items, loops.probe_tags(items))
        self.assertIn("alterparam gain_code = 8\nalterparam settle_level = 0\nreset\nop", text)

    def test_unknown_break_point_fails(self):
        item = loops.Break("one", "pm_x", "gain_stage", [("lpp", ["m1"])])
        with self.assertRaises(KeyError):
            loops.control(self.CHANNEL, [item], {})


class Trim(unittest.TestCase):
    def test_trial_edges(self):
        self.assertEqual(trim.trial_edges(), {4: 19, 3: 27, 2: 35, 1: 43, 0: 51})


if __name__ == "__main__":
    unittest.main()
