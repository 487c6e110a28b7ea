from .mirror import draw_mirrored

# rows from the bottom, each listed from the cell's side to the axis
PLAN = {
    "rows": [
        {"kind": "nfet", "front": "up", "left": ["minb_p", "mina_p", "mbleed_p"], "axis": "mtail"},
        {"kind": "nfet", "front": "up",
         "left": ["msr_nq1", "mdum_n", "msr_nq2", "mdly_n", "mclk_n", "mdump_p", "miso_p", "mreg_np"],
         "axis": "mfoot"},
        {"kind": "pfet", "front": "down",
         "left": ["mdum_p", "msr_pq1", "msr_pq2", "mdly_p", "mhead_p", "mclk_p", "mload_p", "mreset_p", "mreg_pp"]},
    ],
    "mirror": {
        "mina_p": "mina_n", "minb_p": "minb_n", "mdump_p": "mdump_n", "mbleed_p": "mbleed_n", "miso_p": "miso_n",
        "msr_nq1": "msr_nb1", "msr_nq2": "msr_nb2", "mreg_np": "mreg_nn",
        "msr_pq1": "msr_pb1", "msr_pq2": "msr_pb2", "mload_p": "mload_n", "mreg_pp": "mreg_pn",
        "mhead_p": "mhead_n", "mreset_p": "mreset_n",
        "mdum_p": "mout_p", "mdum_n": "mout_n",
    },
    "crossing": [("lp", "ln"), ("q", "qb")],
    # q rises as lp falls, so a track of lp beside q kicks against a change of decision. The
    # extracted latch showed 0.4 to 1.1 mV of hysteresis with lp beside q, 0.13 to 0.25 mV
    # with lp beside qb
    "beside": ("lp", "qb"),
}


def draw_latch(cell):
    return draw_mirrored(cell, PLAN)
