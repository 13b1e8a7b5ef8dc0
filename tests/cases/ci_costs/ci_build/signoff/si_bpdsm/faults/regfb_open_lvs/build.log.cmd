cd work/base && bash -eo pipefail -c 'make layout'
