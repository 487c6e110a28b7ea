from .rows import draw_rows

ORDER = {
    "nfet": ["mina_p", "minb_p", "miso_p", "mdump_p", "mreg_np", "mfoot", "mtail", "mreg_nn",
             "mdump_n", "miso_n", "minb_n", "mina_n", "msr_nq1", "msr_nq2", "msr_nb1", "msr_nb2",
             "mout_n", "mclk_n"],
    "pfet": ["mload_p", "mreg_pp", "mreg_pn", "mload_n", "msr_pq1", "msr_pq2", "msr_pb1", "msr_pb2",
             "mout_p", "mclk_p"],
}


def draw_latch(cell):
    return draw_rows(cell, ORDER)
