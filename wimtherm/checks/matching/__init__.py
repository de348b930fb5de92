# ---------------------------------------------------------------------------
# __init__.py   centroid, pitch, dummy and ring layout rules
# ---------------------------------------------------------------------------

from .common import (ARRAY_LAYERS, ARRAY_TOLERANCE_DBU, BIAS, BIAS_LAYERS, BIAS_NET, BOTTOM_NET, CAPACITORS,
                     CAPACITOR_LAYERS, CENTROID_LIMIT_DBU, DUMMY_NET, DUMMY_REACH, GRID_TOLERANCE_DBU, GROUP_NETS,
                     HEAD_ENDS, MANUFACTURING_GRID_DBU, METALS, MINUS_NET, MIRROR, MIRROR_LAYERS,
                     MIRROR_TOLERANCE_DBU, PAIR_RINGS, PLUS_NET, RESISTORS, RESISTOR_LAYERS, SIDES, SUPPLY_NET,
                     TERMINALS, TERMINAL_SEARCH, TOP_NET, VIAS, MatchingError, Result, check_nets,
                     check_row_likeness, commonest, mirror_terminal_fault, names, net_text, pitch_fault,
                     sides_text, size_text, touched_sides, word_list)
from .reading import centre_of, flattened, inner_point, read, region, require, texts
from .nets import Nets, StackNets, check_shorts
from .grid import Grid, clusters, consensus, fit, fit_axis, fit_lines, fit_matched, fit_row, lines, offset, pitch
from .counts import BIAS_COPIES
from .npn import (Device, check_centroids, check_dummies, check_grid, check_no_devices, check_npn, check_ring,
                  check_terminals, describe, device_cells, devices, has_rule, ring_layer, ring_openings,
                  ring_positions, rule, terminal_fault, terminal_labels)
from .mirror import (MirrorNets, SwitchPair, Transistor, by_activ, check_mirror, check_mirror_terminals,
                     check_tap_ring, place_mirror, row_start, selection_lines)
from .passives import (CapacitorNets, Passive, ResistorNets, anchors, capacitors, check_capacitors,
                       check_resistors, check_series, dummy_like, place_capacitors, place_resistors, resistors,
                       ring_place, series_start)
from .placed import (PLACED_RULES, Placement, Rule, base_name, clip, count_placements, family, footprint,
                     joined_ports, judge_placed, placements, port_name, port_names, surroundings, tally, walk)
from .bias import (BIAS_STACK, PARENT_STACK, BiasNets, MatchedRow, check_bias, check_diode, check_interleaving,
                   check_sources, check_strays, check_ties, find_copies, find_diode, find_references, key_on,
                   line_devices, nearest_dummies, on, one_diffusion_on, other_diffusion, pitch_dummies,
                   place_matched, resistor_ports, source_side, tied, widen)
from . import frontend
from .command import RULES, check, judge_parent, main
