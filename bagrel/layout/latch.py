from .mirror import draw_mirrored

PLAN = {
    "left": {
        "nfet": ["mina_p", "minb_p", "mtail", "mbleed_p", "mdump_p", "mdum_n", "msr_nq2", "msr_nq1", "miso_p", "mreg_np",
                 "mfoot"],
        "pfet": ["mdum_p", "msr_pq2", "msr_pq1", "mload_p", "mreset_p", "mreg_pp", "mhead_p"],
    },
    "mirror": {
        "mina_p": "mina_n", "minb_p": "minb_n", "mdump_p": "mdump_n", "mbleed_p": "mbleed_n", "miso_p": "miso_n",
        "msr_nq1": "msr_nb1", "msr_nq2": "msr_nb2", "mreg_np": "mreg_nn",
        "msr_pq1": "msr_pb1", "msr_pq2": "msr_pb2", "mload_p": "mload_n", "mreg_pp": "mreg_pn",
        "mhead_p": "mhead_n", "mreset_p": "mreset_n",
        "mdum_p": "mout_p", "mdum_n": "mout_n",
    },
    "split": ["mtail", "mfoot"],
    "crossing": [("lp", "ln"), ("q", "qb")],
    "quiet": ["xp", "tpa", "tpb"],
    "noisy": ["clk", "clkb", "clkd", "foot"],
    "end": {
        "nfet": ["mclk_n", "mdly_n"],
        "pfet": ["mclk_p", "mdly_p"],
    },
}


def draw_latch(cell):
    return draw_mirrored(cell, PLAN)
