import json
import os
import sys

import pya

LIBRARY = 'SG13_dev'
TECHNOLOGY = 'sg13g2'
LENGTH_RANGE = (0.13, 10.0)
FINGER_RANGE = (0.15, 10.0)

# gds layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METALS = {'M1': 8, 'M2': 10, 'M3': 30}
PIN = 2
TEXT = 25

# rules and pitches in nm
GRID = 5
CONTACT = 160
CONTACT_PITCH = 360
POLY_ENCLOSURE = 70
METAL_END = 50
SPACE = 180
BAR = 290
GATE_BAR = 260
BAR_OVERHANG = 65
VIA = 190
WIRE = 260
HALF = 130
END = 145
PAD = (600, 290)
TRACK_PITCH = 500
TRACK_GAP = 220
STUB_CLEARANCE = 480
CHANNEL_MARGIN = 300
ROW_GAP = 400
TAP_CHANNEL = 1000
DEVICE_GAP = 400
SPINE_GAP = 400
RING_GAP = 600
RING_WIDTH = 400
RING_CORNER = 400
LEAST_BAR = 400
LEAST_TRACK = 600
TAP_SIZE = '1u'
TAP_REACH = 18000

# floorplans: rows from the bottom, True where the row is mirrored and faces down
PLANS = {
    'dac6_unit': [
        (['MS', 'MC', 'MSP', 'MSN'], False),
        (['MNI', 'MNP', 'MNN'], False),
        (['MPI', 'MPP', 'MPN'], True),
    ],
    'dac6_bias': [
        (['MR1A', 'MR1B'], False),
        (['MR2A', 'MR2B'], True),
        (['MM', 'MD'], False),
        (['MRC', 'MP1', 'MP2', 'MP3', 'MP4'], True),
        (['MLG', 'MLF', 'MLS'], False),
        (['MCL'], True),
        (['MCC', 'MCB'], True),
    ],
}


class LayoutError(Exception):
    pass


def fail(message):
    sys.stdout.flush()
    sys.stderr.write(f'dac6_cells: {message}\n')
    sys.stderr.flush()
    sys.exit(1)


def snap(value):
    return int(round(value / GRID)) * GRID


# description

def read_description(path):
    if not path:
        raise LayoutError('no description given (klayout -rd cells=FILE)')
    if not os.path.isfile(path):
        raise LayoutError(f'description {path} does not exist')
    try:
        with open(path) as handle:
            description = json.load(handle)
    except (OSError, ValueError) as error:
        raise LayoutError(f'description {path} is not readable JSON: {error}')
    if not isinstance(description, dict) or not description:
        raise LayoutError(f'description {path} holds no cells')
    for cell, body in description.items():
        check_cell(cell, body)
    return description


def require(entry, key, where):
    if not isinstance(entry, dict) or key not in entry:
        raise LayoutError(f'{where} lacks the key "{key}"')
    return entry[key]


def check_cell(cell, body):
    ports = require(body, 'ports', f'cell {cell}')
    devices = require(body, 'devices', f'cell {cell}')
    if not isinstance(ports, list) or not all(isinstance(port, str) for port in ports):
        raise LayoutError(f'cell {cell}: ports must be a list of names')
    if not isinstance(devices, list) or not devices:
        raise LayoutError(f'cell {cell}: devices must be a non-empty list')
    for number, device in enumerate(devices):
        where = f'cell {cell}, device {number + 1}'
        name = require(device, 'name', where)
        where = f'cell {cell}, device {name}'
        for key in ('kind', 'model', 'w', 'l', 'ng', 'terminals'):
            require(device, key, where)
        check_device(device, where)


def check_device(device, where):
    model = device['model']
    if model not in ('sg13_lv_nmos', 'sg13_lv_pmos'):
        raise LayoutError(f'{where}: model {model} is not sg13_lv_nmos or sg13_lv_pmos')
    terminals = device['terminals']
    if not isinstance(terminals, list) or len(terminals) != 4:
        raise LayoutError(f'{where}: terminals must be four nets (d g s b)')
    try:
        width, length, fingers = float(device['w']), float(device['l']), device['ng']
    except (TypeError, ValueError):
        raise LayoutError(f'{where}: w and l must be numbers')
    if not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f'{where}: ng must be a whole number of at least 1')
    finger = width / fingers
    if not LENGTH_RANGE[0] - 1e-9 <= length <= LENGTH_RANGE[1] + 1e-9:
        raise LayoutError(f'{where}: l = {length:g} um is outside the model range '
                          f'{LENGTH_RANGE[0]:g} to {LENGTH_RANGE[1]:g} um')
    if not FINGER_RANGE[0] - 1e-9 <= finger <= FINGER_RANGE[1] + 1e-9:
        raise LayoutError(f'{where}: w/ng = {finger:g} um is outside the model range '
                          f'{FINGER_RANGE[0]:g} to {FINGER_RANGE[1]:g} um')
    for label, value in (('l', length), ('w/ng', finger)):
        if abs(value * 1000 / GRID - round(value * 1000 / GRID)) > 1e-6:
            raise LayoutError(f'{where}: {label} = {value:g} um is off the {GRID} nm grid')
    # the pcell leaves a narrow finger without contacts unless it is on a 10 nm step
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise LayoutError(f'{where}: w/ng = {finger:g} um is under 0.3 um and no multiple of 10 nm')


# pcells

def layer(layout, pair):
    return layout.layer(*pair)


def static_cell(layout, name, kind, parameters, proxies):
    pcell = layout.create_cell(kind, LIBRARY, parameters)
    if pcell is None:
        raise LayoutError(f'library {LIBRARY} has no pcell {kind}')
    proxies.add(pcell.cell_index())
    cell = layout.cell(layout.convert_cell_to_static(pcell.cell_index()))
    cell.name = name
    return cell


def boxes(cell, layout, pair):
    found = {(box.left, box.bottom, box.right, box.top)
             for box in (shape.box for shape in cell.shapes(layer(layout, pair)).each() if shape.is_box())}
    return sorted((pya.Box(*corners) for corners in found), key=lambda box: (box.left, box.bottom))


def um_string(value):
    return f'{value:g}u'


# devices

def build_device(layout, top_name, device, proxies):
    kind = 'pmos' if device['model'].endswith('pmos') else 'nmos'
    fingers = device['ng']
    parameters = {'w': um_string(float(device['w'])), 'l': um_string(float(device['l'])), 'ng': str(fingers)}
    cell = static_cell(layout, f"{top_name}_{device['name']}", kind, parameters, proxies)
    columns = boxes(cell, layout, METAL1)
    gates = boxes(cell, layout, GATPOLY)
    if len(columns) != fingers + 1 or len(gates) != fingers:
        raise LayoutError(f"device {device['name']}: the pcell drew {len(gates)} gates and "
                          f"{len(columns)} contact rows for ng = {fingers}")
    drain_net, gate_net, source_net, bulk_net = device['terminals']
    # a mos capacitor has its drain on its source net, so one bar takes every column
    if drain_net == source_net:
        sources, drains = columns, []
    else:
        sources, drains = columns[0::2], columns[1::2]
    bottom = min(column.bottom for column in columns)
    top = max(column.top for column in columns)
    metal1, poly, contact = (layer(layout, pair) for pair in (METAL1, GATPOLY, CONT))

    # source and drain bars
    source_bar = pya.Box(sources[0].left - BAR_OVERHANG, bottom - SPACE - BAR,
                         sources[-1].right + BAR_OVERHANG, bottom - SPACE)
    cell.shapes(metal1).insert(source_bar)
    for column in sources:
        cell.shapes(metal1).insert(pya.Box(column.left, source_bar.bottom, column.right, column.bottom))
    gate_bottom = top + SPACE
    if drains:
        drain_bar = pya.Box(drains[0].left - BAR_OVERHANG, top + SPACE,
                            drains[-1].right + BAR_OVERHANG, top + SPACE + BAR)
        cell.shapes(metal1).insert(drain_bar)
        for column in drains:
            cell.shapes(metal1).insert(pya.Box(column.left, column.top, column.right, drain_bar.top))
        gate_bottom = drain_bar.top + SPACE

    # gate strap above the drains
    contact_bottom = gate_bottom + METAL_END
    strap_left, strap_right = gates[0].left, gates[-1].right
    least = CONTACT + 2 * POLY_ENCLOSURE
    if strap_right - strap_left < least:
        middle = (strap_left + strap_right) // 2
        strap_left = snap(middle - least / 2)
        strap_right = strap_left + least
    strap = pya.Box(strap_left, contact_bottom - POLY_ENCLOSURE,
                    strap_right, contact_bottom + CONTACT + POLY_ENCLOSURE)
    cell.shapes(poly).insert(strap)
    for gate in gates:
        cell.shapes(poly).insert(pya.Box(gate.left, gate.bottom, gate.right, strap.top))
    usable = strap.width() - 2 * POLY_ENCLOSURE
    count = max(1, (usable - CONTACT) // CONTACT_PITCH + 1)
    span = count * CONTACT + (count - 1) * (CONTACT_PITCH - CONTACT)
    first = strap.left + POLY_ENCLOSURE + (usable - span) // (2 * GRID) * GRID
    for index in range(count):
        left = first + index * CONTACT_PITCH
        cell.shapes(contact).insert(pya.Box(left, contact_bottom, left + CONTACT, contact_bottom + CONTACT))
    gate_bar = pya.Box(first - METAL_END, gate_bottom, first + span + METAL_END, gate_bottom + GATE_BAR)
    if gate_bar.width() < LEAST_BAR:
        left = snap(gate_bar.center().x - LEAST_BAR / 2)
        gate_bar = pya.Box(left, gate_bar.bottom, left + LEAST_BAR, gate_bar.top)
    cell.shapes(metal1).insert(gate_bar)

    pins = [pin(gate_net, 'M1', gate_bar, list(range(gate_bar.left + HALF, gate_bar.right - HALF + 1, 10)))]
    if drains:
        pins.append(pin(drain_net, 'M3', drain_bar, [column.center().x for column in drains]))
    pins.append(pin(source_net, 'M3', source_bar, [column.center().x for column in sources]))

    # nwell tie along the source bar of a pmos too long for taps at its ends
    tie = kind == 'pmos' and source_net == bulk_net and source_bar.width() > TAP_REACH
    if tie:
        add_tie(layout, cell, f"{top_name}_{device['name']}_tie", source_bar, proxies)

    extent = cell.bbox()
    for item in pins[1:]:
        for x in item['candidates']:
            extent += pad_box(x, item['start'])
    activ = pya.Region(cell.shapes(layer(layout, ACTIV))).bbox()
    return {'name': device['name'], 'cell': cell, 'shift': 0, 'extent': extent, 'activ': activ,
            'pins': pins, 'pmos': kind == 'pmos', 'bulk': bulk_net, 'tie': tie}


def add_tie(layout, cell, name, bar, proxies):
    tap = static_cell(layout, name, 'ntap1', {'w': um_string(bar.width() / 1000), 'l': TAP_SIZE}, proxies)
    metal = boxes(tap, layout, METAL1)[0]
    # the tap's metal overlaps the bar by METAL_END only, which keeps its n+ active clear of the pmos's psd
    y = bar.bottom + METAL_END - metal.top
    cell.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(bar.left, y)))


def pin(net, metal, bar, candidates):
    middle = bar.center().x
    candidates = sorted(candidates, key=lambda x: (abs(x - middle), x))
    return {'net': net, 'metal': metal, 'bar': bar, 'start': bar.center().y, 'candidates': candidates}


def pad_box(x, y):
    return pya.Box(x - PAD[0] // 2, y - PAD[1] // 2, x + PAD[0] // 2, y + PAD[1] // 2)


def build_tap(layout, name, net, macros, proxies):
    cell = static_cell(layout, name, 'ntap1', {'w': TAP_SIZE, 'l': TAP_SIZE}, proxies)
    # center the tap on the tallest device's active area, so that the nwell stays a plain bar
    reference = max((macro for macro in macros if macro['pmos']), key=lambda macro: macro['extent'].height())
    body = cell.bbox()
    shift = snap(reference['activ'].center().y - body.center().y)
    metal = boxes(cell, layout, METAL1)[0].moved(0, shift)
    extent = body.moved(0, shift) + pya.Box(body.left, reference['extent'].bottom, body.right, reference['extent'].top)
    candidates = list(range(metal.left + HALF, metal.right - HALF + 1, 10))
    return {'name': name, 'cell': cell, 'shift': shift, 'extent': extent, 'pmos': True, 'bulk': net,
            'tie': True, 'pins': [pin(net, 'M1', metal, candidates)]}


# floorplan

def plan_rows(cell_name, devices):
    by_name = {device['name']: device for device in devices}
    rows, placed = [], set()
    for names, mirrored in PLANS.get(cell_name, []):
        members = []
        for name in names:
            if name in by_name:
                members.append(by_name[name])
                continue
            # a series device stands as NAME_1 to NAME_n
            index = 1
            while f'{name}_{index}' in by_name:
                members.append(by_name[f'{name}_{index}'])
                index += 1
        if members:
            rows.append((members, mirrored))
            placed.update(device['name'] for device in members)
    left = [device for device in devices if device['name'] not in placed]
    for pmos, mirrored in ((False, False), (True, True)):
        members = [device for device in left if device['model'].endswith('pmos') == pmos]
        if members:
            rows.append((members, mirrored))
    # nmos first, so that the pmos, their tap and the nwell close the row
    return [(sorted(members, key=lambda device: device['model'].endswith('pmos')), mirrored)
            for members, mirrored in rows]


def place_rows(layout, cell_name, rows, proxies):
    placed_rows = []
    for number, (members, mirrored) in enumerate(rows):
        macros = [build_device(layout, cell_name, device, proxies) for device in members]
        if macros[-1]['pmos']:
            macros = with_taps(layout, f'{cell_name}_ntap{number}', macros, proxies)
        placed_rows.append({'macros': macros, 'mirrored': mirrored,
                            'height': max(macro['extent'].height() for macro in macros)})
    return placed_rows


def with_taps(layout, name, macros, proxies):
    nmos = [macro for macro in macros if not macro['pmos']]
    pmos = [macro for macro in macros if macro['pmos']]
    bulks = {macro['bulk'] for macro in pmos}
    if len(bulks) > 1:
        raise LayoutError(f"pmos bulks differ in one row ({', '.join(sorted(bulks))})")
    net = bulks.pop()

    # a device with its own tie needs no tap
    tied = [macro for macro in pmos if macro['tie']]
    pmos = [macro for macro in pmos if not macro['tie']]
    if not pmos:
        return nmos + tied

    # a tap closes every stretch of pmos, so that no p+ active lies beyond LU.a of one
    stretches, run = [[]], 0
    for macro in pmos:
        width = macro['extent'].width()
        if run and run + width > TAP_REACH:
            stretches.append([])
            run = 0
        if not run and width > TAP_REACH:
            stretches[-1].append(None)
        stretches[-1].append(macro)
        run += width + DEVICE_GAP
    result = list(nmos)
    for stretch in stretches:
        for macro in stretch + [None]:
            if macro is None:
                macro = build_tap(layout, f'{name}_{sum(map(is_tap, result))}', net, pmos, proxies)
            result.append(macro)
    return result + tied


def place_row_x(row):
    x, previous = 0, None
    for macro in row['macros']:
        if previous is not None:
            x += gap(previous, macro)
        macro['x'] = x
        x += macro['extent'].width()
        previous = macro
    row['left'], row['right'] = 0, x


def gap(left, right):
    # the buried layer under a tap or tie keeps NBL.e from nmos active
    if (left['tie'] or right['tie']) and not (left['pmos'] and right['pmos']):
        return TAP_CHANNEL
    return DEVICE_GAP


def is_tap(macro):
    return 'activ' not in macro


def transform(macro, mirrored, y):
    extent = macro['extent']
    if mirrored:
        return pya.Trans(pya.Trans.M0, macro['x'] - extent.left, y + extent.top)
    return pya.Trans(0, False, macro['x'] - extent.left, y - extent.bottom)


# channels

def faced_channels(rows):
    """pins of every row, keyed by the channel that the row faces"""
    channels = {}
    for number, row in enumerate(rows):
        channel = number if row['mirrored'] else number + 1
        side = 'upper' if row['mirrored'] else 'lower'
        for macro in row['macros']:
            for item in macro['pins']:
                channels.setdefault(channel, []).append({**item, 'macro': macro, 'row': row, 'side': side})
    return channels


def local_x(item):
    # mirroring about the x axis keeps x, so candidates only shift
    return [item['macro']['x'] - item['macro']['extent'].left + x for x in item['candidates']]


def choose_stubs(channels, ring_net):
    counts = {}
    for channel, items in channels.items():
        for item in items:
            counts.setdefault(item['net'], {}).setdefault(channel, 0)
            counts[item['net']][channel] += 1
    spine_nets = sorted(net for net, found in counts.items() if len(found) > 1 and net != ring_net)
    stubs = {}
    for channel, items in channels.items():
        wanted = [item for item in items
                  if item['net'] == ring_net or item['net'] in spine_nets or counts[item['net']][channel] > 1]
        # the pins with the fewest places go first
        chosen = []
        for item in sorted(wanted, key=lambda item: (len(item['candidates']), item['side'])):
            others = [stub for stub in chosen if stub['side'] != item['side'] and stub['metal'] == item['metal']]
            xs = local_x(item)
            same = [stub['x'] for stub in others if stub['net'] == item['net'] and stub['x'] in xs]
            strangers = [stub for stub in others if stub['net'] != item['net']]
            x = next((x for x in same + xs if clear(x, item['net'], others)), None)
            # else a bridge joins a stub of the same net, or the tracks are ordered
            if x is None:
                x = next((x for x in xs if clear(x, item['net'], strangers)), xs[0])
            chosen.append({**item, 'x': x})
        stubs[channel] = chosen
    return stubs, spine_nets


def clear(x, net, others):
    for stub in others:
        distance = abs(stub['x'] - x)
        if stub['net'] == net:
            if 0 < distance < STUB_CLEARANCE:
                return False
        elif distance < STUB_CLEARANCE:
            return False
    return True


def assign_tracks(stubs, extra):
    """constrained left edge: tracks counted from the bottom of the channel"""
    spans = {}
    for stub in stubs:
        low, high = spans.get(stub['net'], (stub['x'], stub['x']))
        spans[stub['net']] = (min(low, stub['x']), max(high, stub['x']))
    for net, x in extra.items():
        if net in spans:
            spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
    below = {net: set() for net in spans}
    for lower in (stub for stub in stubs if stub['side'] == 'lower'):
        for upper in (stub for stub in stubs if stub['side'] == 'upper'):
            if (lower['metal'] == upper['metal'] and lower['net'] != upper['net']
                    and abs(lower['x'] - upper['x']) < STUB_CLEARANCE):
                below[upper['net']].add(lower['net'])
    tracks, remaining, level = {}, set(spans), 0
    while remaining:
        ready = sorted((net for net in remaining if not below[net] & remaining), key=lambda net: spans[net])
        edge, taken = None, []
        for net in ready:
            left, right = spans[net]
            if edge is None or left - END >= edge + TRACK_GAP:
                tracks[net] = level
                edge = right + END
                taken.append(net)
        if not taken:
            raise LayoutError(f"stubs of {', '.join(sorted(remaining))} block each other in a channel")
        remaining -= set(taken)
        level += 1
    return tracks, spans, level


# drawing helpers

def add_box(cell, layout, pair, box):
    cell.shapes(layer(layout, pair)).insert(box)


def add_via(cell, layout, pair, x, y):
    half = VIA // 2
    add_box(cell, layout, pair, pya.Box(x - half, y - half, x + half, y + half))


def vertical(x, start, finish, overhang=END):
    low, high = (start - overhang, finish + END) if start <= finish else (finish - END, start + overhang)
    return pya.Box(x - HALF, low, x + HALF, high)


def horizontal(x1, x2, y):
    low, high = min(x1, x2) - END, max(x1, x2) + END
    if high - low < LEAST_TRACK:
        low = snap((low + high - LEAST_TRACK) / 2)
        high = low + LEAST_TRACK
    return pya.Box(low, y - HALF, high, y + HALF)


def add_label(cell, layout, text, metal, box, port):
    number = METALS[metal]
    if port:
        add_box(cell, layout, (number, PIN), box)
    center = box.center()
    cell.shapes(layout.layer(number, TEXT)).insert(pya.Text(text, pya.Trans(snap(center.x), snap(center.y))))


# cells

def build_cell(layout, cell_name, body):
    proxies = set()
    top = layout.create_cell(cell_name)
    ports = body['ports']
    devices = body['devices']
    nmos_bulks = {device['terminals'][3] for device in devices if device['model'].endswith('nmos')}
    if len(nmos_bulks) > 1:
        raise LayoutError(f"{cell_name}: nmos bulks differ ({', '.join(sorted(nmos_bulks))}); the substrate is one net")
    ring_net = nmos_bulks.pop() if nmos_bulks else None

    rows = place_rows(layout, cell_name, plan_rows(cell_name, devices), proxies)
    for row in rows:
        place_row_x(row)
    rows_left = min(row['left'] for row in rows)
    rows_right = max(row['right'] for row in rows)
    channels = faced_channels(rows)
    stubs, spine_nets = choose_stubs(channels, ring_net)

    # spines right of the rows, ring left of them
    spine_x = {net: rows_right + SPINE_GAP + HALF + index * TRACK_PITCH for index, net in enumerate(spine_nets)}
    ring_x = rows_left - RING_GAP - RING_WIDTH // 2
    layouts = {}
    for channel, chosen in stubs.items():
        extra = {net: x for net, x in spine_x.items()}
        if ring_net:
            extra[ring_net] = ring_x
        layouts[channel] = assign_tracks(chosen, extra)

    # vertical stack
    tapped = [any(macro['tie'] for macro in row['macros']) for row in rows]
    y, channel_y = 0, {}
    for number in range(len(rows) + 1):
        levels = layouts.get(number, (None, None, 0))[2]
        if levels:
            channel_y[number] = y + CHANNEL_MARGIN + HALF
            height = 2 * CHANNEL_MARGIN + (levels - 1) * TRACK_PITCH + WIRE
        else:
            height = ROW_GAP if 0 < number < len(rows) else 0
        if 0 < number < len(rows) and (tapped[number - 1] or tapped[number]):
            height = max(height, TAP_CHANNEL)
        y += height
        if number < len(rows):
            rows[number]['y'] = y
            y += rows[number]['height']

    # devices
    for row in rows:
        for macro in row['macros']:
            macro['trans'] = transform(macro, row['mirrored'], row['y'])
            placement = macro['trans'] * pya.Trans(0, False, 0, macro['shift'])
            top.insert(pya.CellInstArray(macro['cell'].cell_index(), placement))

    # nwell over each pmos row
    for row in rows:
        if row['macros'][-1]['pmos']:
            well = pya.Box()
            for macro in (macro for macro in row['macros'] if macro['pmos']):
                found = pya.Region(macro['cell'].begin_shapes_rec(layer(layout, NWELL)))
                well += found.bbox().moved(0, macro['shift']).transformed(macro['trans'])
            add_box(top, layout, NWELL, well)

    # stubs, tracks and spines
    labelled = {}
    spine_span = {}
    for channel, chosen in stubs.items():
        tracks, spans, _ = layouts[channel]
        bridged = set()
        for lower in (stub for stub in chosen if stub['side'] == 'lower'):
            for upper in (stub for stub in chosen if stub['side'] == 'upper'):
                if (lower['net'] == upper['net'] and lower['metal'] == upper['metal']
                        and 0 < abs(lower['x'] - upper['x']) < STUB_CLEARANCE):
                    track_y = channel_y[channel] + tracks[lower['net']] * TRACK_PITCH
                    metal = METAL1 if lower['metal'] == 'M1' else METAL3
                    low, high = sorted((lower['x'], upper['x']))
                    add_box(top, layout, metal, pya.Box(low - HALF, track_y - END, high + HALF, track_y + END))
                    bridged.add(id(upper))
        for stub in chosen:
            track_y = channel_y[channel] + tracks[stub['net']] * TRACK_PITCH
            start = stub['macro']['trans'] * pya.Point(0, stub['start'])
            metal = METAL1 if stub['metal'] == 'M1' else METAL3
            # a gate stub stops at the middle of its bar, clear of the drain bar beside it
            overhang = 0 if stub['metal'] == 'M1' else END
            add_box(top, layout, metal, vertical(stub['x'], start.y, track_y, overhang))
            landed = id(stub) not in bridged
            if stub['metal'] == 'M1':
                if landed:
                    add_via(top, layout, VIA1, stub['x'], track_y)
            else:
                add_via(top, layout, VIA1, stub['x'], start.y)
                add_box(top, layout, METAL2, pad_box(stub['x'], start.y))
                add_via(top, layout, VIA2, stub['x'], start.y)
                if landed:
                    add_via(top, layout, VIA2, stub['x'], track_y)
        for net, level in tracks.items():
            track_y = channel_y[channel] + level * TRACK_PITCH
            left, right = spans[net]
            box = horizontal(left, right, track_y)
            add_box(top, layout, METAL2, box)
            if net == ring_net:
                add_via(top, layout, VIA1, ring_x, track_y)
            elif net in spine_x:
                add_via(top, layout, VIA2, spine_x[net], track_y)
                low, high = spine_span.get(net, (track_y, track_y))
                spine_span[net] = (min(low, track_y), max(high, track_y))
            labelled.setdefault(net, ('M2', box))
    for net, (low, high) in spine_span.items():
        box = vertical(spine_x[net], low, high)
        add_box(top, layout, METAL3, box)
        labelled[net] = ('M3', box)

    # substrate ring
    inner = pya.Box()
    for row in rows:
        for macro in row['macros']:
            inner += macro['extent'].transformed(macro['trans'])
    inner += pya.Region(top.begin_shapes_rec(layer(layout, METAL2))).bbox()
    inner += pya.Region(top.begin_shapes_rec(layer(layout, METAL3))).bbox()
    inner = pya.Box(rows_left - RING_GAP, inner.bottom - RING_GAP, inner.right + RING_GAP, inner.top + RING_GAP)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    sides = {
        'bottom': pya.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        'top': pya.Box(outer.left, inner.top, outer.right, outer.top),
        'left': pya.Box(outer.left, inner.bottom + RING_CORNER, inner.left, inner.top - RING_CORNER),
        'right': pya.Box(inner.right, inner.bottom + RING_CORNER, outer.right, inner.top - RING_CORNER),
    }
    for side, box in sides.items():
        tap = static_cell(layout, f'{cell_name}_ring_{side}', 'ptap1',
                          {'w': um_string(box.width() / 1000), 'l': um_string(box.height() / 1000)}, proxies)
        top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(box.left, box.bottom)))
    ring_metal = [sides['bottom'], sides['top'],
                  pya.Box(outer.left, outer.bottom, inner.left, outer.top),
                  pya.Box(inner.right, outer.bottom, outer.right, outer.top)]
    for box in ring_metal:
        add_box(top, layout, METAL1, box)
    if ring_net:
        labelled[ring_net] = ('M1', sides['bottom'])

    # labels: ports carry a pin shape, inner nets only a text
    for row in rows:
        for macro in row['macros']:
            for item in macro['pins']:
                if item['net'] not in labelled:
                    labelled[item['net']] = ('M1', item['bar'].transformed(macro['trans']))
    for net, (metal, box) in sorted(labelled.items()):
        add_label(top, layout, net, metal, box, net in ports)
    missing = [port for port in ports if port not in labelled]
    if missing:
        raise LayoutError(f"{cell_name}: ports {', '.join(missing)} reach no device")

    for index in proxies:
        layout.delete_cell(index)
    top.transform(pya.Trans(-outer.left, -outer.bottom))
    return top, outer


def main():
    description = read_description(globals().get('cells'))
    folder = globals().get('out') or 'build/gds'
    os.makedirs(folder, exist_ok=True)
    for cell_name, body in description.items():
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = TECHNOLOGY
        top, outer = build_cell(layout, cell_name, body)
        options = pya.SaveLayoutOptions()
        options.format = 'GDS2'
        options.write_context_info = False
        path = os.path.join(folder, f'{cell_name}.gds')
        top.write(path, options)
        print(f'{path}: {outer.width() / 1000:g} x {outer.height() / 1000:g} um')


try:
    main()
except LayoutError as error:
    fail(str(error))
