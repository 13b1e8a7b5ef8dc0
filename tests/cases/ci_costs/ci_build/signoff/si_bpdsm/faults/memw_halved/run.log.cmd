cd work/base && signoff run signoff/si_bpdsm.toml --only =spec --out run -j 1 --seed 0 --items=eps_s
