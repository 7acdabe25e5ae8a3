"""Mixed-mode S-parameters of a four-port.

Port order: 1 in_p, 2 in_n, 3 out_p, 4 out_n (indices 0..3). The pair (1, 2) is
mixed-mode port 1, the pair (3, 4) mixed-mode port 2. With z0 = 50 ohm at each
single-ended port, the differential reference is 100 ohm, the common 25 ohm.

    Smm = M S M^T,  M = 1/sqrt2 [[1, -1, 0, 0],     d1 = (in_p - in_n)/sqrt2
                                 [0,  0, 1, -1],     d2 = (out_p - out_n)/sqrt2
                                 [1,  1, 0, 0],      c1 = (in_p + in_n)/sqrt2
                                 [0,  0, 1, 1]]      c2 = (out_p + out_n)/sqrt2

so Sdd21 = (S31 - S32 - S41 + S42)/2 and Scc21 = (S31 + S32 + S41 + S42)/2.
M is real and orthogonal, so the inverse is S = M^T Smm M.

scikit-rf: in scikit-rf 2.3, Network.se2gmm(p=2) pairs ports (0, 1) and (2, 3)
and orders the result d1, d2, c1, c2, which is exactly this M (tests/test_masks.py
shows it). It is a different numbering, in_p, out_p, in_n, out_n (pairs 0 with 2
and 1 with 3, the order of many measured files), that needs
renumber([0, 1, 2, 3], [0, 2, 1, 3]) before se2gmm.
"""
import numpy as np

M = np.array([[1, -1, 0, 0],
              [0, 0, 1, -1],
              [1, 1, 0, 0],
              [0, 0, 1, 1]]) / np.sqrt(2)


def mixed_mode(S4):
    """{'dd', 'dc', 'cd', 'cc'}: 2x2 blocks [..., 2, 2] of M S4 M^T.

    S4 is [nf, 4, 4] or [4, 4] in the port order above. 'dc' is the
    differential response to a common-mode drive (Sdc21 = dd-row 2, cc-column 1).
    """
    S4 = np.asarray(S4)
    if S4.shape[-2:] != (4, 4):
        raise ValueError(f"need a four-port, got S of shape {S4.shape}")
    Smm = M @ S4 @ M.T
    return {"dd": Smm[..., :2, :2], "dc": Smm[..., :2, 2:],
            "cd": Smm[..., 2:, :2], "cc": Smm[..., 2:, 2:]}


def single_ended(dd, cc, dc=None, cd=None):
    """Four-port S (port order above) from mixed-mode 2x2 blocks; dc, cd default 0."""
    dd, cc = np.asarray(dd, complex), np.asarray(cc, complex)
    dc = np.zeros_like(dd) if dc is None else np.asarray(dc, complex)
    cd = np.zeros_like(dd) if cd is None else np.asarray(cd, complex)
    Smm = np.concatenate([np.concatenate([dd, dc], axis=-1),
                          np.concatenate([cd, cc], axis=-1)], axis=-2)
    return M.T @ Smm @ M
