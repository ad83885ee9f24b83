cd /work/main && bash -e -o pipefail -c 'python3 -m arete_ref.post psrr'
