import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ['PDK_ROOT']) / 'ihp-sg13g2/libs.tech/klayout'
sys.path += [str(KIT / 'python'), str(KIT / 'python/pycell4klayout-api/source/python')]

import pya
import sg13g2_pycell_lib  # registers the SG13_dev library on import

LAYERS = {'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'metal1': (8, 0), 'metal1_text': (8, 25),
          'via1': (19, 0), 'metal2': (10, 0), 'metal2_text': (10, 25), 'psd': (14, 0), 'nwell': (31, 0),
          'thickox': (44, 0)}
PCELLS = {'sg13_lv_nmos': 'nmos', 'sg13_lv_pmos': 'pmos', 'sg13_hv_pmos': 'pmosHV'}

# lengths in nm
DEVICE_GAP = 250
COLUMN_GAP = 300
MIRROR_GAP = 400
LEVEL_PITCH = 700
GATE_CLEAR = 250

# stage order across the columns, and each ring node's channel level and the side its stub grows to
FOLDED = [1, 5, 2, 4, 3]
NODE_LEVELS = {1: (1, 'left'), 2: (1, 'right'), 4: (3, 'left'), 5: (5, 'left'), 3: (5, 'left')}
SHIELD_LEVELS = (2, 4)


def nanometres(value):
    number, unit = re.fullmatch(r'([\d.e+-]+)([unp]?)', value.lower()).groups()
    return round(float(number) * {'u': 1e3, 'n': 1, 'p': 1e-3, '': 1e9}[unit])


def read_devices(*names):
    devices = {}
    for name in names:
        for line in (ROOT / 'cells' / name).read_text().splitlines():
            words = line.split()
            models = [word for word in words if word in PCELLS]
            if words and words[0].lower().startswith('x') and models:
                params = dict(word.lower().split('=') for word in words if '=' in word)
                devices[words[0].lower()] = (models[0], nanometres(params['w']), nanometres(params['l']),
                                             int(params.get('ng', 1)))
    return devices


def centre(span):
    return (span[0] + span[1]) // 2


class Device:
    def __init__(self, cell, x, y):
        def spans(layer):
            index = cell.layout().layer(*LAYERS[layer])
            return sorted({(x + shape.box.left, x + shape.box.right)
                           for shape in cell.each_shape(index) if shape.is_box()})

        active = cell.bbox_per_layer(cell.layout().layer(*LAYERS['activ']))
        self.x1, self.y1, self.x2, self.y2 = x, y, x + active.right, y + active.top
        self.strips = spans('metal1')
        self.gates = spans('poly')
        self.left, self.right, self.gate = self.strips[0], self.strips[-1], self.gates[0]


class Core:
    def __init__(self, devices):
        self.devices = devices
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('rc_core')
        self.variants = {}

    def variant(self, name, width=None, fingers=None):
        model, w, l, ng = self.devices[name]
        key = (model, width or w, l, fingers or ng)
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(PCELLS[model], 'SG13_dev', {
                'model': model, 'w': f'{key[1] / 1000:g}u', 'l': f'{l / 1000:g}u', 'ng': str(key[3])})
        return self.variants[key]

    def extent(self, name, width=None, fingers=None):
        return self.variant(name, width, fingers).bbox_per_layer(self.layout.layer(*LAYERS['activ']))

    def place(self, name, x, y=None, top_at=None, width=None, fingers=None):
        cell = self.variant(name, width, fingers)
        if y is None:
            y = top_at - self.extent(name, width, fingers).top
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))
        return Device(cell, x, y)

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def upright(self, layer, span, y1, y2):
        self.rect(layer, span[0], y1, span[1], y2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[layer + '_text'])).insert(pya.Text(text, x, y))

    def contact(self, x, y):
        self.rect('cont', x - 80, y - 80, x + 80, y + 80)

    def via(self, x, y):
        self.rect('via1', x - 95, y - 95, x + 95, y + 95)
        self.rect('metal1', x - 125, y - 190, x + 125, y + 190)

    def gate_contact(self, gate, y, edge):
        # a gate too short for a contact jogs over its source side, away from the drain's wire
        x1, x2 = gate
        if x2 - x1 >= 300:
            x = centre(gate)
            self.rect('poly', x1, y - 150, x2, y + 150)
        else:
            x = x2 - 320
            self.rect('poly', x2 - 470, y - 150, x2, y + 150)
        self.rect('poly', x1, y, x2, edge)
        self.contact(x, y)
        return x

    def tie(self, kind, x1, x2, y1, y2):
        self.rect('activ', x1, y1, x2, y2)
        self.rect('metal1', x1, y1 - 40, x2, y2 + 40)
        if kind == 'p':
            self.rect('psd', x1 - 40, y1 - 40, x2 + 40, y2 + 40)
        for x in range(x1 + 150, x2 - 300, 1000):
            self.contact(x + 80, (y1 + y2) // 2)

    def stage_column(self, x, inp=None, out=None, tap=None):
        level = self.levels
        ps, pi, pt = (self.place(name, x + slot, y=self.pmos_bottom)
                      for name, slot in zip(('xps', 'xpi', 'xpt'), self.slots))
        ns, ni, nt = (self.place(name, x + slot, top_at=self.nmos_top)
                      for name, slot in zip(('xns', 'xni', 'xnt'), self.slots))

        # rails and starved sources
        for device in (ps, pt):
            self.upright('metal1', device.left, device.y2, self.vring_rail)
        for device in (ns, nt):
            self.upright('metal1', device.left, device.y1, self.vss_rail)
        self.rect('metal1', ps.right[0], pi.y1, pi.left[1], pi.y2)
        self.rect('metal1', ns.right[0], ni.y1, ni.left[1], ni.y2)

        if inp is None:
            # dummy stage, every terminal on its row's rail
            for row, y, edge in (((ps, pi, pt), level[0], self.pmos_bottom), ((ns, ni, nt), level[6], self.nmos_top)):
                for device in row:
                    self.gate_contact(device.gate, y, edge)
                    for strip in device.strips:
                        self.upright('metal1', strip, y, edge)
                self.rect('metal1', row[0].left[0], y + (130 if y > edge else -130), row[-1].right[1], edge)
            return None

        # switch pair and tap inverter on shared gates
        self.upright('metal1', pi.right, ni.y2, pi.y1)
        self.upright('metal1', pt.right, nt.y2, pt.y1)
        self.upright('poly', pi.gate, ni.y2, pi.y1)
        self.upright('poly', pt.gate, nt.y2, pt.y1)

        # bias, input and output on the channel levels
        self.via(self.gate_contact(ps.gate, level[0], self.pmos_bottom), level[0])
        self.via(self.gate_contact(ns.gate, level[6], self.nmos_top), level[6])
        in_x = self.gate_contact(pi.gate, level[inp], pi.y1)
        self.via(in_x, level[inp])
        out_x = centre(pi.right)
        self.via(out_x, level[out])
        tap_x = self.gate_contact(pt.gate, level[out], pt.y1)
        self.rect('metal1', pi.right[0], level[out] - 130, tap_x + 130, level[out] + 130)
        if tap:
            self.label('metal1', tap, centre(pt.right), level[0] - 300)
        return in_x, out_x

    def series_stack(self, names, x, pmos):
        # equal units in series from the rail up, the links between them on metal1
        if pmos:
            units = [self.place(name, x + self.pair_step * index, y=self.pmos_bottom) for index, name in enumerate(names)]
            self.upright('metal1', units[0].left, units[0].y2, self.vring_rail)
        else:
            units = [self.place(name, x + self.pair_step * index, top_at=self.nmos_top) for index, name in enumerate(names)]
            self.upright('metal1', units[0].left, units[0].y1, self.vss_rail)
        for low, high in zip(units, units[1:]):
            self.rect('metal1', low.right[0], high.y1, high.left[1], high.y2)
        return units

    def bias_block(self, x):
        # vbp copy stack between the iring diode pairs, its vbp diode stack over it
        level = self.levels
        pair_width = self.pair_step + self.extent('xdn1').right
        copy_x = x + pair_width + COLUMN_GAP
        dn_a = self.series_stack(('xdn2', 'xdn1'), x, False)
        copy = self.series_stack(('xcn4', 'xcn3', 'xcn2', 'xcn1'), copy_x, False)
        diode = self.series_stack(('xdp4', 'xdp3', 'xdp2', 'xdp1'), copy_x, True)
        dn_b_x = copy[-1].x2 + COLUMN_GAP
        dn_b = self.series_stack(('xdn4', 'xdn3'), dn_b_x, False)

        # every gate on its bias line
        gates = {}
        for device, y, edge in [(device, level[6], self.nmos_top) for device in (*dn_a, *copy, *dn_b)] + \
                [(device, level[0], self.pmos_bottom) for device in diode]:
            gates[id(device)] = self.gate_contact(device.gate, y, edge)
            self.via(gates[id(device)], y)

        # diode connections, and the vbp copy's drain up to its diode
        self.rect('metal1', gates[id(diode[-1])], level[0] - 130, diode[-1].right[1], level[0] + 130)
        self.upright('metal1', diode[-1].right, copy[-1].y2, diode[-1].y1)
        for pair in (dn_a, dn_b):
            self.upright('metal1', pair[1].right, pair[1].y2, level[6])
            self.rect('metal1', gates[id(pair[1])], level[6] - 130, pair[1].right[1], level[6] + 130)
        return centre(dn_a[0].gate), centre(dn_b[1].right), dn_b_x + pair_width

    def mirror(self, output_x, top_edge):
        # one thick-oxide row: drain strips alternate xout, xdiode, xout, with shorted dummies at the ends
        _, w, _, ng = self.devices['xdiode']
        if self.devices['xout'] != self.devices['xdiode']:
            raise SystemExit('rc_core layout: xdiode and xout differ, the interdigitated mirror needs a matched pair')
        finger = w // ng
        x = output_x - centre(Device(self.variant('xdiode', 2 * w, 2 * ng), 0, 0).left)
        ntap_y2 = top_edge - 620
        ntap_y1 = ntap_y2 - 360
        active_top = ntap_y1 - 550
        bottom = active_top - finger
        main = self.place('xdiode', x, y=bottom, width=2 * w, fingers=2 * ng)
        dummy_width = self.extent('xdiode', finger, 1).right
        left = self.place('xdiode', x - MIRROR_GAP - dummy_width, y=bottom, width=finger, fingers=1)
        right = self.place('xdiode', main.x2 + MIRROR_GAP, y=bottom, width=finger, fingers=1)
        self.rect('psd', left.x1 - 180, bottom - 400, right.x2 + 180, active_top + 400)
        self.tie('n', left.x1, right.x2, ntap_y1, ntap_y2)
        rail = ntap_y1 - 40

        drains = main.strips[0::2]
        for strip in main.strips[1::2]:
            self.upright('metal1', strip, main.y2, rail)
        for dummy in (left, right):
            self.upright('poly', dummy.gate, dummy.y2, dummy.y2 + 450)
            for x_cont in range(dummy.gate[0] + 200, dummy.gate[1] - 300, 400):
                self.contact(x_cont + 80, dummy.y2 + 300)
            self.rect('metal1', dummy.left[0], dummy.y2, dummy.right[1], rail)
            for strip in dummy.strips:
                self.upright('metal1', strip, dummy.y1, dummy.y2)

        # gate bar under the fingers, tied to the xdiode drain
        gate_y = bottom - 330
        self.rect('poly', main.gates[0][0], bottom - 480, main.gates[-1][1], bottom - 180)
        self.rect('metal1', main.gates[0][0] + 100, bottom - 460, main.gates[-1][1] - 100, bottom - 200)
        for x_cont in range(main.gates[0][0] + 200, main.gates[-1][1] - 350, 500):
            self.contact(x_cont + 80, gate_y)
        for strip in drains[1::2]:
            self.upright('metal1', strip, bottom - 460, bottom)

        # xout drains joined on metal2
        via_y = active_top - 300
        outputs = [centre(strip) for strip in drains[0::2]]
        for x_via in outputs:
            self.via(x_via, via_y)
        self.rect('metal2', outputs[0] - 145, via_y - 100, outputs[-1] + 145, via_y + 100)

        well = (left.x1 - 620, bottom - 620, right.x2 + 620, ntap_y2 + 620)
        self.rect('nwell', *well)
        self.rect('thickox', *well)
        self.label('metal1', 'isum', centre((main.x1, main.x2)), gate_y)
        self.label('metal1', 'vdd33', centre((main.x1, main.x2)), centre((ntap_y1, ntap_y2)))
        return outputs[0], via_y

    def draw(self):
        names = ('xps', 'xpi', 'xpt'), ('xns', 'xni', 'xnt')
        for pmos, nmos in zip(*names):
            if self.devices[pmos][2] != self.devices[nmos][2]:
                raise SystemExit(f'rc_core layout: {pmos} and {nmos} share a gate and need one length')
        bias = [name for name in self.devices if name[:3] in ('xdn', 'xcn', 'xdp')]
        pmos_row = max(self.devices[name][1] for name in names[0] + tuple(n for n in bias if n.startswith('xdp')))
        nmos_row = max(self.devices[name][1] for name in names[1] + tuple(n for n in bias if not n.startswith('xdp')))
        widths = [max(self.extent(pmos).right, self.extent(nmos).right) for pmos, nmos in zip(*names)]
        self.slots = [0, widths[0] + DEVICE_GAP, widths[0] + widths[1] + 2 * DEVICE_GAP]
        self.pair_step = self.extent('xdn1').right + DEVICE_GAP
        pitch = self.slots[2] + widths[2] + COLUMN_GAP

        # rows and channel levels, from the substrate tie up
        self.vss_rail = -360
        self.nmos_top = nmos_row
        self.levels = [self.nmos_top + GATE_CLEAR + LEVEL_PITCH * (6 - index) for index in range(7)]
        self.pmos_bottom = self.levels[0] + GATE_CLEAR
        pmos_top = self.pmos_bottom + pmos_row
        self.vring_rail = pmos_top + 360

        # bias block, then columns: dummy, the five stages folded, dummy
        line_x, iring_x, bias_end = self.bias_block(0)
        origin = bias_end + COLUMN_GAP - pitch
        self.stage_column(origin + pitch)
        ends = {}
        for column, number in enumerate(FOLDED, start=2):
            previous = (number - 2) % 5 + 1
            ends[number] = self.stage_column(origin + pitch * column, NODE_LEVELS[previous][0], NODE_LEVELS[number][0],
                                             'tap' if number == 1 else None)
        self.stage_column(origin + pitch * 7)
        right_edge = origin + pitch * 7 + self.slots[2] + widths[2] + 400

        # ring nodes, each as long as the longest
        spans = {number: sorted((ends[number][1], ends[number % 5 + 1][0])) for number in FOLDED}
        length = max(b - a for a, b in spans.values())
        starts = []
        for number, (a, b) in spans.items():
            level, side = NODE_LEVELS[number]
            start = b - length if side == 'left' else a
            starts.append(start)
            self.rect('metal2', start - 145, self.levels[level] - 100, start + length + 145, self.levels[level] + 100)
            self.label('metal2', f'n{number}', start + length // 2, self.levels[level])

        # vss shields between the node levels, tied down in the last dummy
        bias_x = centre(Device(self.variant('xns'), 0, 0).gate)
        shield_x = origin + pitch * 7 + bias_x
        for level in SHIELD_LEVELS:
            self.rect('metal2', min(starts) - 400, self.levels[level] - 100, shield_x + 100, self.levels[level] + 100)
        self.rect('metal2', shield_x - 100, self.levels[6] - 145, shield_x + 100, self.levels[min(SHIELD_LEVELS)])
        self.via(shield_x, self.levels[6])

        for level in (0, 6):
            self.rect('metal2', line_x - 145, self.levels[level] - 100, origin + pitch * 6 + bias_x + 145,
                      self.levels[level] + 100)

        # rails, ties and the core's nwell
        self.tie('n', -160, right_edge - 240, pmos_top + 400, pmos_top + 820)
        self.rect('metal1', -400, self.vring_rail, right_edge, pmos_top + 860)
        self.rect('psd', -180, self.pmos_bottom - 300, right_edge - 220, pmos_top + 300)
        self.rect('nwell', -400, self.pmos_bottom - 310, right_edge, pmos_top + 1060)
        ptap_bottom = -820
        self.tie('p', -400, right_edge, ptap_bottom, -400)
        self.label('metal1', 'vring', right_edge // 2, pmos_top + 610)
        self.label('metal1', 'vss', right_edge // 2, -610)

        # mirror under the ring, its xout drain under the iring diode
        out_x, out_y = self.mirror(iring_x, ptap_bottom - 500)
        self.rect('metal2', out_x - 100, out_y - 145, out_x + 100, self.levels[6])
        return length

    def write(self, gds, picture):
        self.top.flatten(True)
        for path in (gds, picture):
            path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds))

        view = pya.LayoutView()
        view.load_layout(str(gds), True)
        view.load_layer_props(str(KIT / 'tech/sg13g2.lyp'))
        for node in view.each_layer():
            node.visible = node.source_layer not in (51, 63)
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(picture), 900, 640)


if __name__ == '__main__':
    gds, picture = (Path(arg) for arg in sys.argv[1:3])
    core = Core(read_devices('rc_ring.spice', 'rc_mirror.spice'))
    length = core.draw()
    size = core.top.dbbox()
    core.write(gds, picture)
    print(f'rc_core: {size.width():.2f} x {size.height():.2f} um, ring node tracks {length / 1000:.2f} um, {gds}')
